* Operating-point guesses for the macro instance xdut, from its own power-up
* The core has false solutions, and Newton iteration converges only from close to the
* operating state, which moves by 0.2 V between corners. Each deck therefore powers up
* in a transient first, as the start-up does on the chip, and its settled nets become the
* nodesets of the operating point that follows. The deck ramps its supply by
* {vdd * powerup} over the first {ramp} with PD held high and releases PD at {release},
* and the .control section below sets powerup to 0 before the circuit is reset. A node is
* added with an entry in each of the five lists below (.param, .nodeset, save, let and
* alterparam), and one node a card, because ngspice drops part of a long continued .nodeset.
.param powerup = 1 ramp = 20u release = 21u
.csparam guessed = {release + 24u}

.param g_pg = 0 g_a = 0 g_b = 0 g_e = 0 g_t0 = 0 g_vcore = 0 g_vref = 0 g_d1 = 0 g_d2 = 0
.param g_tail = 0 g_vcp = 0 g_ib_buf = 0 g_kick = 0 g_started = 0 g_rb = 0 g_holdx = 0
.param g_xcore_f = 0 g_xcore_vddm = 0 g_xcore_ca = 0 g_xcore_cb = 0 g_xcore_cf = 0
.param g_xcore_ct = 0 g_xcore_ci = 0
.param g_xopamp_nbias = 0 g_xopamp_nbs = 0 g_xopamp_nbx = 0
.param g_xstart_npu = 0 g_xstart_x = 0 g_xstart_nr = 0 g_xstart_nrf = 0 g_xstart_nkd = 0
.param g_xstart_nt = 0 g_xstart_nj = 0 g_xstart_ntf = 0
.param g_xbuf_tail = 0 g_xbuf_c1 = 0 g_xbuf_c2 = 0 g_xbuf_n1 = 0 g_xbuf_d2 = 0
.param g_xbuf_x3 = 0 g_xbuf_foot = 0 g_xbuf_s1 = 0 g_xbuf_s2 = 0
.param g_xpdctl_yd = 0 g_xpdctl_tm = 0

* top level
.nodeset v(xdut.pg)={g_pg}
.nodeset v(xdut.a)={g_a}
.nodeset v(xdut.b)={g_b}
.nodeset v(xdut.e)={g_e}
.nodeset v(xdut.t0)={g_t0}
.nodeset v(xdut.vcore)={g_vcore}
.nodeset v(vref)={g_vref}
.nodeset v(xdut.d1)={g_d1}
.nodeset v(xdut.d2)={g_d2}
.nodeset v(xdut.tail)={g_tail}
.nodeset v(xdut.vcp)={g_vcp}
.nodeset v(xdut.ib_buf)={g_ib_buf}
.nodeset v(xdut.kick)={g_kick}
.nodeset v(xdut.started)={g_started}
.nodeset v(xdut.rb)={g_rb}
.nodeset v(xdut.holdx)={g_holdx}

* core
.nodeset v(xdut.xcore.f)={g_xcore_f}
.nodeset v(xdut.xcore.vddm)={g_xcore_vddm}
.nodeset v(xdut.xcore.ca)={g_xcore_ca}
.nodeset v(xdut.xcore.cb)={g_xcore_cb}
.nodeset v(xdut.xcore.cf)={g_xcore_cf}
.nodeset v(xdut.xcore.ct)={g_xcore_ct}
.nodeset v(xdut.xcore.ci)={g_xcore_ci}

* op-amp
.nodeset v(xdut.xopamp.nbias)={g_xopamp_nbias}
.nodeset v(xdut.xopamp.nbs)={g_xopamp_nbs}
.nodeset v(xdut.xopamp.nbx)={g_xopamp_nbx}

* start-up
.nodeset v(xdut.xstart.npu)={g_xstart_npu}
.nodeset v(xdut.xstart.x)={g_xstart_x}
.nodeset v(xdut.xstart.nr)={g_xstart_nr}
.nodeset v(xdut.xstart.nrf)={g_xstart_nrf}
.nodeset v(xdut.xstart.nkd)={g_xstart_nkd}
.nodeset v(xdut.xstart.nt)={g_xstart_nt}
.nodeset v(xdut.xstart.nj)={g_xstart_nj}
.nodeset v(xdut.xstart.ntf)={g_xstart_ntf}

* buffer
.nodeset v(xdut.xbuf.tail)={g_xbuf_tail}
.nodeset v(xdut.xbuf.c1)={g_xbuf_c1}
.nodeset v(xdut.xbuf.c2)={g_xbuf_c2}
.nodeset v(xdut.xbuf.n1)={g_xbuf_n1}
.nodeset v(xdut.xbuf.d2)={g_xbuf_d2}
.nodeset v(xdut.xbuf.x3)={g_xbuf_x3}
.nodeset v(xdut.xbuf.foot)={g_xbuf_foot}
.nodeset v(xdut.xbuf.s1)={g_xbuf_s1}
.nodeset v(xdut.xbuf.s2)={g_xbuf_s2}

* power-down control and output hold
.nodeset v(xdut.xpdctl.yd)={g_xpdctl_yd}
.nodeset v(xdut.xpdctl.tm)={g_xpdctl_tm}

.control
* Power up with KLU, which takes half the time of the sparse solver here, and take the
* guesses 24 us after the release, when the macro has settled at every corner
option klu
save v(xdut.pg) v(xdut.a) v(xdut.b) v(xdut.e) v(xdut.t0) v(xdut.vcore) v(vref) v(xdut.d1)
save v(xdut.d2) v(xdut.tail) v(xdut.vcp) v(xdut.ib_buf) v(xdut.kick) v(xdut.started)
save v(xdut.rb) v(xdut.holdx)
save v(xdut.xcore.f) v(xdut.xcore.vddm) v(xdut.xcore.ca) v(xdut.xcore.cb) v(xdut.xcore.cf)
save v(xdut.xcore.ct) v(xdut.xcore.ci)
save v(xdut.xopamp.nbias) v(xdut.xopamp.nbs) v(xdut.xopamp.nbx)
save v(xdut.xstart.npu) v(xdut.xstart.x) v(xdut.xstart.nr) v(xdut.xstart.nrf)
save v(xdut.xstart.nkd) v(xdut.xstart.nt) v(xdut.xstart.nj) v(xdut.xstart.ntf)
save v(xdut.xbuf.tail) v(xdut.xbuf.c1) v(xdut.xbuf.c2) v(xdut.xbuf.n1) v(xdut.xbuf.d2)
save v(xdut.xbuf.x3) v(xdut.xbuf.foot) v(xdut.xbuf.s1) v(xdut.xbuf.s2)
save v(xdut.xpdctl.yd) v(xdut.xpdctl.tm)

* 0.05 us largest step through the power-up and the release
tran 0.05u $&guessed 0 0.05u uic
let last = length(time) - 1

* keep the settled nets as guesses
let g_pg = v(xdut.pg)[last]
let g_a = v(xdut.a)[last]
let g_b = v(xdut.b)[last]
let g_e = v(xdut.e)[last]
let g_t0 = v(xdut.t0)[last]
let g_vcore = v(xdut.vcore)[last]
let g_vref = v(vref)[last]
let g_d1 = v(xdut.d1)[last]
let g_d2 = v(xdut.d2)[last]
let g_tail = v(xdut.tail)[last]
let g_vcp = v(xdut.vcp)[last]
let g_ib_buf = v(xdut.ib_buf)[last]
let g_kick = v(xdut.kick)[last]
let g_started = v(xdut.started)[last]
let g_rb = v(xdut.rb)[last]
let g_holdx = v(xdut.holdx)[last]
let g_xcore_f = v(xdut.xcore.f)[last]
let g_xcore_vddm = v(xdut.xcore.vddm)[last]
let g_xcore_ca = v(xdut.xcore.ca)[last]
let g_xcore_cb = v(xdut.xcore.cb)[last]
let g_xcore_cf = v(xdut.xcore.cf)[last]
let g_xcore_ct = v(xdut.xcore.ct)[last]
let g_xcore_ci = v(xdut.xcore.ci)[last]
let g_xopamp_nbias = v(xdut.xopamp.nbias)[last]
let g_xopamp_nbs = v(xdut.xopamp.nbs)[last]
let g_xopamp_nbx = v(xdut.xopamp.nbx)[last]
let g_xstart_npu = v(xdut.xstart.npu)[last]
let g_xstart_x = v(xdut.xstart.x)[last]
let g_xstart_nr = v(xdut.xstart.nr)[last]
let g_xstart_nrf = v(xdut.xstart.nrf)[last]
let g_xstart_nkd = v(xdut.xstart.nkd)[last]
let g_xstart_nt = v(xdut.xstart.nt)[last]
let g_xstart_nj = v(xdut.xstart.nj)[last]
let g_xstart_ntf = v(xdut.xstart.ntf)[last]
let g_xbuf_tail = v(xdut.xbuf.tail)[last]
let g_xbuf_c1 = v(xdut.xbuf.c1)[last]
let g_xbuf_c2 = v(xdut.xbuf.c2)[last]
let g_xbuf_n1 = v(xdut.xbuf.n1)[last]
let g_xbuf_d2 = v(xdut.xbuf.d2)[last]
let g_xbuf_x3 = v(xdut.xbuf.x3)[last]
let g_xbuf_foot = v(xdut.xbuf.foot)[last]
let g_xbuf_s1 = v(xdut.xbuf.s1)[last]
let g_xbuf_s2 = v(xdut.xbuf.s2)[last]
let g_xpdctl_yd = v(xdut.xpdctl.yd)[last]
let g_xpdctl_tm = v(xdut.xpdctl.tm)[last]

* Reload the circuit with the guesses, a steady supply and PD low. The operating point
* takes the sparse solver, with which Newton converges in a thirtieth of KLU's time.
alterparam g_pg = $&g_pg
alterparam g_a = $&g_a
alterparam g_b = $&g_b
alterparam g_e = $&g_e
alterparam g_t0 = $&g_t0
alterparam g_vcore = $&g_vcore
alterparam g_vref = $&g_vref
alterparam g_d1 = $&g_d1
alterparam g_d2 = $&g_d2
alterparam g_tail = $&g_tail
alterparam g_vcp = $&g_vcp
alterparam g_ib_buf = $&g_ib_buf
alterparam g_kick = $&g_kick
alterparam g_started = $&g_started
alterparam g_rb = $&g_rb
alterparam g_holdx = $&g_holdx
alterparam g_xcore_f = $&g_xcore_f
alterparam g_xcore_vddm = $&g_xcore_vddm
alterparam g_xcore_ca = $&g_xcore_ca
alterparam g_xcore_cb = $&g_xcore_cb
alterparam g_xcore_cf = $&g_xcore_cf
alterparam g_xcore_ct = $&g_xcore_ct
alterparam g_xcore_ci = $&g_xcore_ci
alterparam g_xopamp_nbias = $&g_xopamp_nbias
alterparam g_xopamp_nbs = $&g_xopamp_nbs
alterparam g_xopamp_nbx = $&g_xopamp_nbx
alterparam g_xstart_npu = $&g_xstart_npu
alterparam g_xstart_x = $&g_xstart_x
alterparam g_xstart_nr = $&g_xstart_nr
alterparam g_xstart_nrf = $&g_xstart_nrf
alterparam g_xstart_nkd = $&g_xstart_nkd
alterparam g_xstart_nt = $&g_xstart_nt
alterparam g_xstart_nj = $&g_xstart_nj
alterparam g_xstart_ntf = $&g_xstart_ntf
alterparam g_xbuf_tail = $&g_xbuf_tail
alterparam g_xbuf_c1 = $&g_xbuf_c1
alterparam g_xbuf_c2 = $&g_xbuf_c2
alterparam g_xbuf_n1 = $&g_xbuf_n1
alterparam g_xbuf_d2 = $&g_xbuf_d2
alterparam g_xbuf_x3 = $&g_xbuf_x3
alterparam g_xbuf_foot = $&g_xbuf_foot
alterparam g_xbuf_s1 = $&g_xbuf_s1
alterparam g_xbuf_s2 = $&g_xbuf_s2
alterparam g_xpdctl_yd = $&g_xpdctl_yd
alterparam g_xpdctl_tm = $&g_xpdctl_tm
alterparam powerup = 0
option sparse
reset
.endc
