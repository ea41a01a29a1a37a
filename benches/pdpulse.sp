* pdpulse: VREF after a short PD pulse while the macro runs
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* supply ramp through 10 Ohm
Vsup sup 0 pwl(0 0 20u {vdd})
Rsup sup vdd 10

* PD follows the supply up and falls at 21 us, so VREF has settled by 55 us, where one
* pulse of width {pulse} starts; 10 ns edges through 1 kOhm
.param pulse = 200n
Vpd pdsrc 0 pwl(0 0 20u {vdd} 21u {vdd} 21.01u 0 55u 0 55.01u {vdd} {55.01u + pulse} {vdd}
+ {55.02u + pulse} 0)
Rpd pdsrc pd 1k
Vhigh high 0 pwl(0 0 20u {vdd})
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

* KLU solves the extracted core's matrix in half the time of the sparse solver; this
* single transient from uic needs no operating point, which KLU fails to find on that core
.option klu

* the record ends 40 us after the pulse
.csparam stop = {95.02u + pulse}

.control
set wr_singlescale
set wr_vecnames
set saved = ( v(vref) v(pd) )
save $saved

* 0.05 us largest step through the power-up and the releases
tran 0.05u $&stop 0 0.05u uic
wrdata pdpulse.txt $saved
.endc
.end
