* converter_clock_load
.subckt converter_clock_load inp inn vss

* the converter input is outside this IP, so plain R and C model it
rroutep inp clkp 20
rrouten inn clkn 20
cinp clkp vss 150f
cinn clkn vss 150f
.ends converter_clock_load
