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

* run, then one PD pulse of width {pulse} from 120 us; 10 ns edges through 1 kOhm
.param pulse = 200n
Vpd pdsrc 0 pwl(0 0 120u 0 120.01u {vdd} {120.01u + pulse} {vdd} {120.02u + pulse} 0)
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

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(pd)
tran 0.05u 190u uic
wrdata pdpulse.txt v(vref) v(pd)
.endc
.end
