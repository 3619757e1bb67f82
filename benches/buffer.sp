* buffer bench
.include "blocks/jelra_coil.spice"
.include "blocks/converter_clock_load.spice"
.param start=8n

* supply and controls, band code 8
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vtune vtune 0 0.9
vband3 b3 0 {vdd}

* stand-ins for the pump reference and the divider input
rpumpref vdd ib_cp 20k
cdivider ck 0 30f

xbias vdd 0 en ib_cp ib_vco ib_buf ib_cml vmid jelra_bias
xvco vdd 0 ib_vco en vtune 0 0 0 b3 tankp tankn jelra_vco
xcoil tankp tankn 0 jelra_coil
xckbuf vdd 0 ib_buf tankp tankn ck jelra_ckbuf
xcml vdd 0 ib_cml tankp tankn outp outn jelra_cml
xload outp outn 0 converter_clock_load

* A 100 uA, 50 ps pulse into one tank node starts the oscillator, because the balanced operating point would hold it still.
ikick 0 tankp pulse(0 100u 50p 10p 10p 50p 1)

.options method=trap
.tran 4p 10.6n 0 4p

* ten cycles after the oscillator and the input coupling have settled
.meas tran rise1 when v(xload.clkp)=v(xload.clkn) rise=1 td=start
.meas tran rise2 when v(xload.clkp)=v(xload.clkn) rise=2 td=start
.meas tran rise3 when v(xload.clkp)=v(xload.clkn) rise=3 td=start
.meas tran rise4 when v(xload.clkp)=v(xload.clkn) rise=4 td=start
.meas tran rise5 when v(xload.clkp)=v(xload.clkn) rise=5 td=start
.meas tran rise6 when v(xload.clkp)=v(xload.clkn) rise=6 td=start
.meas tran rise7 when v(xload.clkp)=v(xload.clkn) rise=7 td=start
.meas tran rise8 when v(xload.clkp)=v(xload.clkn) rise=8 td=start
.meas tran rise9 when v(xload.clkp)=v(xload.clkn) rise=9 td=start
.meas tran rise10 when v(xload.clkp)=v(xload.clkn) rise=10 td=start
.meas tran rise11 when v(xload.clkp)=v(xload.clkn) rise=11 td=start
.meas tran fall1 when v(xload.clkp)=v(xload.clkn) fall=1 td=start
.meas tran fall2 when v(xload.clkp)=v(xload.clkn) fall=2 td=start
.meas tran fall3 when v(xload.clkp)=v(xload.clkn) fall=3 td=start
.meas tran fall4 when v(xload.clkp)=v(xload.clkn) fall=4 td=start
.meas tran fall5 when v(xload.clkp)=v(xload.clkn) fall=5 td=start
.meas tran fall6 when v(xload.clkp)=v(xload.clkn) fall=6 td=start
.meas tran fall7 when v(xload.clkp)=v(xload.clkn) fall=7 td=start
.meas tran fall8 when v(xload.clkp)=v(xload.clkn) fall=8 td=start
.meas tran fall9 when v(xload.clkp)=v(xload.clkn) fall=9 td=start
.meas tran fall10 when v(xload.clkp)=v(xload.clkn) fall=10 td=start
.meas tran period param='(rise11-rise1)/10'
.meas tran high param='(fall1-rise1+fall2-rise2+fall3-rise3+fall4-rise4+fall5-rise5+fall6-rise6+fall7-rise7+fall8-rise8+fall9-rise9+fall10-rise10)/10/period'
.meas tran duty_pct param='100*(high-floor(high))'

.control
set num_threads=1
.endc

.end
