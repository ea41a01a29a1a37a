* supply: active supply current with the load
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

* pins through 1 kOhm, PD following the supply up and low from 21 us, code 1000
Vhigh high 0 pwl(0 0 20u {vdd})
Vpd pdsrc 0 pwl(0 0 20u {vdd} 21u {vdd} 21.01u 0)
Rpd pdsrc pd 1k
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
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e) i(vsup)

* 0.05 us largest step through the power-up and the release
tran 0.05u 85u 0 0.05u uic
meas tran vref_end avg v(vref) from=75u to=85u
meas tran a_end avg v(xdut.a) from=75u to=85u
meas tran b_end avg v(xdut.b) from=75u to=85u
meas tran e_end avg v(xdut.e) from=75u to=85u
meas tran isup avg i(vsup) from=55u to=85u
if vref_end > 0.5 & vref_end < 0.7 & abs(a_end - b_end) < 0.01 & e_end > 0.03
  let idd_ua = -isup*1e6
  print idd_ua
else
  echo "no figure: the core is not in its operating state at the end of the run"
end
.endc
.end
