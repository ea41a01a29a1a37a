* startup: VREF after a slow supply ramp
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* 10 ms supply ramp from 0 V through 10 Ohm
Vsup sup 0 pwl(0 0 10m {vdd})
Rsup sup vdd 10

* pins follow the supply, PD low, code 1000
Rpd pd 0 1k
Rt3 vdd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.control
save v(vref)

* Limit the step to 2 us: without a limit the run stopped with a time step too small where the
* start-up releases, at 0.44 V of supply (slow_cold)
tran 10u 10.1m 0 2u uic
meas tran vref_v find v(vref) at=10.1m
print vref_v
.endc
.end
