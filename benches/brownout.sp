* brownout: VREF after a supply dip while the macro runs
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* supply ramp through 10 Ohm, then one dip to {dip} from 55 us, 10 us at the bottom; the
* dip falls and returns at the power-up ramp's rate, VDD in 20 us
.param dip = 0.7
.param edge = {20u * (vdd - dip) / vdd}
Vsup sup 0 pwl(0 0 20u {vdd} 55u {vdd} {55u + edge} {dip} {65u + edge} {dip} {65u + 2 * edge} {vdd})
Rsup sup vdd 10

* PD follows the supply up and falls at 21 us, so VREF has settled by 55 us; the pins
* follow the dip as a driver on the same supply would; 10 ns edge through 1 kOhm
Vpd pdsrc 0 pwl(0 0 20u {vdd} 21u {vdd} 21.01u 0)
Rpd pdsrc pd 1k
Vhigh high 0 pwl(0 0 20u {vdd} 55u {vdd} {55u + edge} {dip} {65u + edge} {dip} {65u + 2 * edge} {vdd})
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.option klu

* the record ends 40 us after the supply is back
.csparam stop = {105u + 40u * (vdd - dip) / vdd}

.control
set wr_singlescale
set wr_vecnames
set saved = ( v(vref) v(vdd) )
save $saved

* 0.05 us largest step through the power-up, the dip and the release
tran 0.05u $&stop 0 0.05u uic
wrdata brownout.txt $saved
.endc
.end
