* cml bench
.include "blocks/converter_clock_load.spice"

* The measures start at 16 ns, because the abrupt start of the sine leaves a differential step on the coupling capacitors that decays with about 4.5 ns.
.param start=16n stop=19n

* supply and bias
vsupply vdd 0 {vdd}
isink ib 0 50u

* tank nodes, 1.2 V peak-to-peak about 0.9 V
vtankp sp 0 sin(0.9 0.6 4.8g 0 0 0)
vtankn sn 0 sin(0.9 0.6 4.8g 0 0 180)
rtankp sp inp 50
rtankn sn inn 50
ctankp inp 0 40f
ctankn inn 0 40f

xdut vdd 0 ib inp inn outp outn jelra_cml
xload outp outn 0 converter_clock_load

.options method=trap
.tran 1p 19n 0 1p

* ten cycles after the coupling has settled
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
.meas tran swing_p pp v(xload.clkp) from=start to=stop
.meas tran swing_n pp v(xload.clkn) from=start to=stop
.meas tran swing_mv param='500*(swing_p+swing_n)'
.meas tran supply_current avg i(vsupply) from=start to=stop
.meas tran power_mw param='-1000*supply_current*vdd'

.control
set num_threads=1
.endc

.end
