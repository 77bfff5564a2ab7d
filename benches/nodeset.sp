* nodeset: starting guesses for the operating point of the whole front end in RX (rxsel = 1) or TX (rxsel = 0).
* Without them Newton's method ran the latches, detectors and the bias loop into NaN at ff_cold (tx bench: gmin
* and source stepping failed) or settled on the bias loop's dead state. Only guesses: the solution is still
* ngspice's. Node names are the blocks' own (ip/*.sp); levels are functions of the supplies vdd and vddh.
.nodeset v(xdut.esdbus)={vddh} v(xdut.esd_n)={vddh} v(xdut.xtrig.rcd)={vddh} v(xdut.xtrig.x)=0
+ v(xdut.xclamp.vdet)={vddh-0.25} v(xdut.xclamp.rcc)={vddh-0.25} v(xdut.xclamp.a)=0
+ v(xdut.xclamp.b)={vddh-0.25} v(xdut.xclamp.gate)=0
+ v(xdut.xdrv.pdr)=0.02 v(xdut.xdrv.pd)={vddh} v(xdut.xdrv.pdn)=0
+ v(xdut.xdrv.xrs.a)={(1-rxsel)*vddh} v(xdut.xdrv.xrs.b)={rxsel*vddh} v(xdut.xdrv.xrs.c)={(1-rxsel)*vddh}
+ v(xdut.xdrv.xth.a)={(1-rxsel)*vddh} v(xdut.xdrv.xth.b)={rxsel*vddh} v(xdut.xdrv.xth.c)={(1-rxsel)*vddh}
+ v(xdut.xdrv.xrh.a)={rxsel*vddh} v(xdut.xdrv.xrh.b)={(1-rxsel)*vddh} v(xdut.xdrv.xrh.c)={rxsel*vddh}
+ v(xdut.xdrv.xts.a)={rxsel*vddh} v(xdut.xdrv.xts.b)={(1-rxsel)*vddh} v(xdut.xdrv.xts.c)={rxsel*vddh}
+ v(xdut.xsw.grs)={rxsel*vddh} v(xdut.xsw.grh)={(1-rxsel)*vddh}
+ v(xdut.xsw.gts)={(1-rxsel)*vddh} v(xdut.xsw.gth)={rxsel*vddh}
+ v(xdut.xsw.vb)={vddh*20/66} v(ANT)={vddh*20/66}
+ v(xdut.vbias)=0.49 v(xdut.vcas)={vdd} v(IREF)=0.55 v(xdut.xbias.vcn)=0.6 v(xdut.xbias.pg)={vdd-0.55}
+ v(xdut.xbias.x)={vdd-0.25} v(xdut.xbias.g)={vdd-0.8}
