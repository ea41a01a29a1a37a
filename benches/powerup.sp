* powerup: VREF during a 20 us supply ramp with PD low
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* 20 us supply ramp from 0 V through 10 Ohm
Vsup sup 0 pwl(0 0 20u {vdd})
Rsup sup vdd 10

* pins follow the supply, PD low, code 1000
Rpd pd 0 1k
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

.control
set wr_singlescale
set wr_vecnames
set saved = ( v(vref) v(pd) )
save $saved

* The record ends 40 us after the ramp, where VREF has settled to its final value.
* 0.05 us largest step through the power-up
tran 0.05u 60u 0 0.05u uic
wrdata powerup.txt $saved
.endc
.end
