* wakeup: VREF settling after PD falls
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

* run, sleep from 200 us, wake at 300 us; 10 ns edges through 1 kOhm
Vpd pdsrc 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 300.01u 0)
Rpd pdsrc pd 1k
Vhigh high 0 pwl(0 0 20u {vdd})
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(pd)
tran 0.05u 360u uic
wrdata wakeup.txt v(vref) v(pd)
.endc
.end
