* Operating-point guesses for the macro instance xdut
* The core has false solutions that gmin and source stepping can land in, so each deck
* starts Newton near the corner's own state, picked by the corner's supply. The values are
* the settled nets of power-up transients at typical, slow_cold and fast_hot. One node a
* card, because ngspice drops part of a long continued .nodeset.
.param guess_cold = {vdd < 1.1 ? 1 : 0}
.param guess_hot = {vdd > 1.3 ? 1 : 0}
.param guess_typ = {1 - guess_cold - guess_hot}
.nodeset v(xdut.pg)={0.612*guess_typ + 0.481*guess_cold + 0.729*guess_hot}
.nodeset v(xdut.a)={0.579*guess_typ + 0.684*guess_cold + 0.490*guess_hot}
.nodeset v(xdut.b)={0.579*guess_typ + 0.684*guess_cold + 0.491*guess_hot}
.nodeset v(xdut.e)={0.084*guess_typ + 0.065*guess_cold + 0.102*guess_hot}
.nodeset v(xdut.xcore.f)={0.579*guess_typ + 0.684*guess_cold + 0.491*guess_hot}
.nodeset v(xdut.t0)={0.628*guess_typ + 0.629*guess_cold + 0.632*guess_hot}
.nodeset v(xdut.vcore)={0.599*guess_typ + 0.601*guess_cold + 0.603*guess_hot}
.nodeset v(vref)={0.599*guess_typ + 0.601*guess_cold + 0.603*guess_hot}
.nodeset v(xdut.d1)={0.771*guess_typ + 0.592*guess_cold + 0.956*guess_hot}
.nodeset v(xdut.d2)={0.768*guess_typ + 0.592*guess_cold + 0.952*guess_hot}
.nodeset v(xdut.tail)={0.431*guess_typ + 0.450*guess_cold + 0.421*guess_hot}
.nodeset v(xdut.xopamp.nbias)={0.286*guess_typ + 0.336*guess_cold + 0.242*guess_hot}
.nodeset v(xdut.xopamp.nbs)={0.821*guess_typ + 0.646*guess_cold + 1.015*guess_hot}
.nodeset v(xdut.xopamp.nbx)={0.404*guess_typ + 0.146*guess_cold + 0.690*guess_hot}
.nodeset v(xdut.xstart.s)={0.007*guess_typ + 0.009*guess_cold + 0.006*guess_hot}
.nodeset v(xdut.xcore.vddm)={vdd - 0.005}
.nodeset v(xdut.xbuf.n1)={0.798*guess_typ + 0.613*guess_cold + 0.979*guess_hot}
.nodeset v(xdut.xbuf.d2)={0.698*guess_typ + 0.549*guess_cold + 0.839*guess_hot}
.nodeset v(xdut.xbuf.tail)={0.210*guess_typ + 0.205*guess_cold + 0.196*guess_hot}
.nodeset v(xdut.ib_buf)={0.248*guess_typ + 0.319*guess_cold + 0.191*guess_hot}
.nodeset v(xdut.xbuf.c1)={0.431*guess_typ + 0.344*guess_cold + 0.511*guess_hot}
.nodeset v(xdut.xbuf.c2)={0.428*guess_typ + 0.342*guess_cold + 0.506*guess_hot}
.nodeset v(xdut.xbuf.x3)={0.822*guess_typ + 0.636*guess_cold + 1.017*guess_hot}
