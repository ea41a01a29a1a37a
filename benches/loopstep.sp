* loopstep: closed-loop step of the core loop
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/cuts.spice

* supply ramp through 10 Ohm
Vsup sup 0 pwl(0 0 20u {vdd})
Rsup sup vdd 10

* pins through 1 kOhm, PD low, code 1000
Vhigh high 0 pwl(0 0 20u {vdd})
Rpd pd 0 1k
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref pg_oa xdut.pg quasibandgap_pg_cut
XLOAD vref 0 vref_load

* Step 1 mV in series with the cut at 150 us. The op-amp side follows -T / (1 + T),
* so its overshoot gives the damping where the loop bench has no Newton operating point.
Vstep xdut.pg pg_oa pwl(0 0 150u 0 150.01u 1m)

.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e) v(pg_oa)
tran 0.1u 200u 0 0.1u uic
meas tran volt avg v(vref) from=140u to=150u
meas tran node_a avg v(xdut.a) from=140u to=150u
meas tran node_b avg v(xdut.b) from=140u to=150u
meas tran node_e avg v(xdut.e) from=140u to=150u
if volt > 0.5 & volt < 0.7 & abs(node_a - node_b) < 0.01 & node_e > 0.03
  echo "VREF before the step: $&volt V"
  let response = v(pg_oa)
  set wr_singlescale
  set wr_vecnames
  wrdata loopstep.txt response
else
  echo "no figure: the core is not in its operating state before the step"
end
.endc
.end
