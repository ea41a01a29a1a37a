* line: VREF over the supply range
.include cells/qbg_pdctl.spice
.include cells/qbg_core.spice
.include cells/qbg_opamp.spice
.include cells/qbg_startup.spice
.include cells/qbg_trim.spice
.include cells/qbg_buffer.spice
.include cells/quasibandgap.spice
.include benches/load.spice
.include benches/nodeset.spice

* supply through 10 Ohm
Vsup sup 0 {vdd}
Rsup sup vdd 10

* pins through 1 kOhm, PD low, code 1000 with TRIM3 tied to the supply
Rpd pd 0 1k
Rt3 sup t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load

.save vref xdut.a xdut.b xdut.e

.control
set wr_singlescale
set wr_vecnames

* The operating point only converges at the corner's own supply, and it can sit in
* a false state about 0.13 mV from the real one. So the first sweep runs from there
* to the far end, and the measured sweep starts from that last solution and
* covers the range in continuation.
let supply = @vsup[dc]
if supply > 1.3
  dc vsup $&supply 1.08 -0.01
  dc vsup 1.08 1.32 0.01
else
  dc vsup $&supply 1.32 0.01
  dc vsup 1.32 1.08 -0.01
end

* check the ends of the sweep
let dead = 0
let ends = vector(2)
let ends[1] = length(v(vref)) - 1
foreach index 0 1
  let at = ends[$index]
  let volt = v(vref)[at]
  let unbalance = abs(v(xdut.a)[at] - v(xdut.b)[at])
  if volt > 0.5 & volt < 0.7 & unbalance < 0.01 & v(xdut.e)[at] > 0.03
    echo "sweep point $&at: VREF $&volt V"
  else
    echo "sweep point $&at: the core is not in its operating state"
    let dead = dead + 1
  end
end

* write the sweep only when both ends are alive
if dead = 0
  wrdata line.txt v(vref)
else
  echo "no figure: the sweep leaves the operating state"
end
.endc
.end
