* headroom: VREF as the supply falls slowly below its range
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* power up to the corner's supply, settle, then fall to 0.7 V at {rate} V/s, through 10 Ohm
.param rate = 150
.param fall={(vdd-0.7)/rate}
Vsup sup 0 pwl(0 0 20u {vdd} 80u {vdd} {80u + fall} 0.7)
Rsup sup vdd 10

* pins follow the supply, PD low, code 1000
Rpd pd 0 1k
Rt3 vdd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

* The step is capped at 0.2 us, because with 2 us some crossings stopped with a time step
* too small during the power-up or near 0.77 V
.option klu
.tran 0.2u {80u + fall} 0 0.2u uic

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(sup) v(vref) v(xdut.vcore) v(xdut.a) v(xdut.b) v(xdut.pg) v(xdut.vcp) v(xdut.t0) v(xdut.xcore.ct)
run

* reference before the fall and at 1.08 V on the way down
meas tran vref_run_v avg v(vref) from=60u to=80u
meas tran t108 when v(sup)=1.0799 fall=1 from=79u
meas tran vref_108_v find v(vref) at=t108
meas tran vcore_108_v find v(xdut.vcore) at=t108
let dref = abs(v(vref) / vref_108_v - 1)
let dcore = abs(v(xdut.vcore) / vcore_108_v - 1)

* supply where VREF and VCORE leave 0.1 and 0.5 % of their 1.08 V values
meas tran vdd_ref01_v find v(vdd) when dref=0.001 rise=1 from=t108
meas tran vdd_ref05_v find v(vdd) when dref=0.005 rise=1 from=t108
meas tran vdd_core01_v find v(vdd) when dcore=0.001 rise=1 from=t108
meas tran vdd_core05_v find v(vdd) when dcore=0.005 rise=1 from=t108
wrdata headroom.txt v(vdd) v(vref) v(xdut.vcore) v(xdut.a) v(xdut.b) v(xdut.pg) v(xdut.vcp) v(xdut.t0) v(xdut.xcore.ct)
.endc
.end
