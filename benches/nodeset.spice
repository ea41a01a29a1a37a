* Operating-point guesses for the macro instance xdut
* The core has false solutions that gmin and source stepping can land in, so each deck
* starts Newton near the corner's own state, picked by the corner's supply. The values are
* the settled nets of power-up transients at typical, slow_cold and fast_hot. One node a
* card, because ngspice drops part of a long continued .nodeset.
.param guess_cold = {vdd < 1.1 ? 1 : 0}
.param guess_hot = {vdd > 1.3 ? 1 : 0}
.param guess_typ = {1 - guess_cold - guess_hot}
.nodeset v(xdut.pg)={0.464*guess_typ + 0.374*guess_cold + 0.522*guess_hot}
.nodeset v(xdut.a)={0.581*guess_typ + 0.685*guess_cold + 0.492*guess_hot}
.nodeset v(xdut.b)={0.581*guess_typ + 0.685*guess_cold + 0.492*guess_hot}
.nodeset v(xdut.e)={0.084*guess_typ + 0.065*guess_cold + 0.102*guess_hot}
.nodeset v(xdut.xcore.f)={0.581*guess_typ + 0.685*guess_cold + 0.492*guess_hot}
.nodeset v(xdut.t0)={0.627*guess_typ + 0.622*guess_cold + 0.635*guess_hot}
.nodeset v(xdut.vcore)={0.598*guess_typ + 0.593*guess_cold + 0.606*guess_hot}
.nodeset v(vref)={0.598*guess_typ + 0.593*guess_cold + 0.606*guess_hot}
.nodeset v(xdut.d1)={0.734*guess_typ + 0.563*guess_cold + 0.912*guess_hot}
.nodeset v(xdut.d2)={0.733*guess_typ + 0.565*guess_cold + 0.911*guess_hot}
.nodeset v(xdut.tail)={0.416*guess_typ + 0.439*guess_cold + 0.403*guess_hot}
.nodeset v(xdut.xopamp.nbias)={0.323*guess_typ + 0.363*guess_cold + 0.289*guess_hot}
.nodeset v(xdut.xstart.s)={0.007*guess_typ + 0.008*guess_cold + 0.006*guess_hot}
.nodeset v(xdut.xcore.vddm)={vdd - 0.012}
.nodeset v(xdut.xbuf.n1)={0.797*guess_typ + 0.614*guess_cold + 0.978*guess_hot}
.nodeset v(xdut.xbuf.d2)={0.696*guess_typ + 0.549*guess_cold + 0.836*guess_hot}
.nodeset v(xdut.xbuf.tail)={0.207*guess_typ + 0.199*guess_cold + 0.195*guess_hot}
.nodeset v(xdut.ib_buf)={0.249*guess_typ + 0.319*guess_cold + 0.193*guess_hot}
.nodeset v(xdut.xbuf.c1)={0.429*guess_typ + 0.337*guess_cold + 0.513*guess_hot}
.nodeset v(xdut.xbuf.c2)={0.426*guess_typ + 0.335*guess_cold + 0.508*guess_hot}
.nodeset v(xdut.xbuf.x3)={0.823*guess_typ + 0.637*guess_cold + 1.019*guess_hot}
