* line: VREF over the supply range
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice

* Power up to the corner's supply, then step from 1.08 to 1.32 V by 30 mV every 40 us,
* through 10 Ohm. This is a transient because at fast_hot no DC sweep point converges by Newton.
Vsup sup 0 pwl(0 0 20u {vdd} 100u {vdd} 101u 1.08 140u 1.08 141u 1.11 180u 1.11 181u 1.14
+ 220u 1.14 221u 1.17 260u 1.17 261u 1.20 300u 1.20 301u 1.23 340u 1.23 341u 1.26 380u 1.26
+ 381u 1.29 420u 1.29 421u 1.32 460u 1.32)
Rsup sup vdd 10

* pins through 1 kOhm, PD low, code 1000 with TRIM3 tied to the supply
Rpd pd 0 1k
Rt3 sup t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

* KLU solves the extracted core's matrix in half the time of the sparse solver; this
* single transient from uic needs no operating point, which KLU fails to find on that core
.option klu

.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)
tran 0.2u 460u uic

* sample the last 5 us of each level
let levels = vector(9)
let volts = vector(9)
let dead = 0
let k = 0
while k < 9
  let stop = 140e-6 + k * 40e-6
  let start = stop - 5e-6
  meas tran volt avg v(vref) from=$&start to=$&stop
  meas tran node_a avg v(xdut.a) from=$&start to=$&stop
  meas tran node_b avg v(xdut.b) from=$&start to=$&stop
  meas tran node_e avg v(xdut.e) from=$&start to=$&stop
  let level = 1.08 + 0.03 * k
  if volt > 0.5 & volt < 0.7 & abs(node_a - node_b) < 0.01 & node_e > 0.03
    echo "supply $&level V: VREF $&volt V"
  else
    echo "supply $&level V: the core is not in its operating state"
    let dead = dead + 1
  end
  let levels[k] = level
  let volts[k] = volt
  let k = k + 1
end

* write the table only when every level is in the operating state
if dead = 0
  setplot new
  let supply = tran1.levels
  let vref = tran1.volts
  setscale supply
  set wr_singlescale
  set wr_vecnames
  wrdata line.txt v(vref)
else
  echo "no figure: the supply range leaves the operating state"
end
.endc
.end
