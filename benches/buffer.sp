* buffer: phase margin of the VREF buffer, cut between VREF and FB, from sine tones in a transient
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

* pins through 1 kOhm, PD following the supply up and low from 21 us, code 1000
Vhigh high 0 pwl(0 0 20u {vdd})
Vpd pdsrc 0 pwl(0 0 20u {vdd} 21u {vdd} 21.01u 0)
Rpd pdsrc pd 1k
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref fb quasibandgap_fb_cut
XLOAD vref 0 vref_load

* Five tones from a third to three times the crossover (660 to 980 kHz over the corners)
* follow power-up, as in the loop bench, the current into the loaded output.
.param centre = 750k
.param tone_scale = 1
.param volt_amp = {tone_scale * 1m}
.param curr_amp = {tone_scale * 100n}
.param start = 55u

* whole periods left to settle (s) and then measured (m) at each tone
.param s1 = 2 m1 = 3
.param s2 = 3 m2 = 4
.param s3 = 4 m3 = 6
.param s4 = 7 m4 = 10
.param s5 = 12 m5 = 18
.include benches/tones.spice

* Tian probes, injecting into the loaded output
Vprobe vref inj dc 0
Binj inj fb V = volt_amp * (tone(v1, v2, f1) + tone(v2, v3, f2) + tone(v3, v4, f3)
+ + tone(v4, v5, f4) + tone(v5, c1, f5))
Biprobe 0 vref I = curr_amp * (tone(c1, c2, f1) + tone(c2, c3, f2) + tone(c3, c4, f3)
+ + tone(c4, c5, f4) + tone(c5, stop, f5))

* KLU solves the extracted core's matrix in half the time of the sparse solver; this
* single transient from uic needs no operating point, which KLU fails to find on that core
.option klu

.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.e) i(vprobe)
tran 0.1u $&tend 0 $&tmax uic

* operating state before the first tone
meas tran volt avg v(vref) from=45u to=55u
meas tran node_a avg v(xdut.a) from=45u to=55u
meas tran node_b avg v(xdut.b) from=45u to=55u
meas tran node_e avg v(xdut.e) from=45u to=55u
if volt > 0.5 & volt < 0.7 & abs(node_a - node_b) < 0.01 & node_e > 0.03
  echo "VREF before the tones: $&volt V"

  * write the probe node voltage, the probe current and the tone plan
  set wr_singlescale
  set wr_vecnames
  let vx = v(vref)
  let ix = i(vprobe)
  wrdata buffer.txt vx ix
  print f1 f2 f3 f4 f5 v1 v2 v3 v4 v5 c1 c2 c3 c4 c5 stop > plan.txt
  print w1 w2 w3 w4 w5 volt_amp curr_amp >> plan.txt
else
  echo "no figure: the core is not in its operating state before the tones"
end
.endc
.end
