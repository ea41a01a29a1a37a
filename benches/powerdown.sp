* powerdown: supply current with PD high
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

* run, then PD high from 150 us; 10 ns edge through 1 kOhm
Vpd pdsrc 0 pwl(0 0 150u 0 150.01u {vdd})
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
save v(vref) i(vsup)
tran 0.5u 400u uic
meas tran vref_run avg v(vref) from=130u to=150u
meas tran vref_sleep max v(vref) from=300u to=400u
meas tran isup avg i(vsup) from=300u to=400u
if vref_run > 0.5 & vref_run < 0.7 & vref_sleep < 0.05
  let ipd_na = -isup*1e9
  print ipd_na
else
  echo "no figure: VREF was not alive before power-down or not held low in it"
end
.endc
.end
