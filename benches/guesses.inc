* BIAS
.nodeset v(xcore.xbias.pl)={vdd < 1.71 ? 1.207 : vdd < 1.89 ? 1.376 : 1.525}
.nodeset v(xcore.vbp)={vdd < 1.71 ? 0.381 : vdd < 1.89 ? 0.554 : 0.734}
.nodeset v(xcore.xbias.ngd)={vdd < 1.71 ? 0.602 : vdd < 1.89 ? 0.593 : 0.586}
.nodeset v(xcore.vcp)={vdd < 1.71 ? 0.514 : vdd < 1.89 ? 0.755 : 0.980}
.nodeset v(xcore.vcn)={vdd < 1.71 ? 1.085 : vdd < 1.89 ? 1.076 : 1.090}
.nodeset v(xcore.xbias.nl)={vdd < 1.71 ? 0.352 : vdd < 1.89 ? 0.354 : 0.365}
.nodeset v(xcore.xbias.pr)={vdd < 1.71 ? 1.204 : vdd < 1.89 ? 1.376 : 1.527}
.nodeset v(xcore.vbn)={vdd < 1.71 ? 0.777 : vdd < 1.89 ? 0.767 : 0.768}
.nodeset v(xcore.xbias.nr)={vdd < 1.71 ? 0.149 : vdd < 1.89 ? 0.150 : 0.159}
.nodeset v(xcore.xbias.sr)={vdd < 1.71 ? 0.049 : vdd < 1.89 ? 0.049 : 0.051}
.nodeset v(xcore.xbias.pb)={vdd < 1.71 ? 1.210 : vdd < 1.89 ? 1.378 : 1.527}
.nodeset v(xcore.xbias.nb)={vdd < 1.71 ? 0.355 : vdd < 1.89 ? 0.355 : 0.372}
.nodeset v(xcore.xbias.nc)={vdd < 1.71 ? 0.356 : vdd < 1.89 ? 0.356 : 0.372}
.nodeset v(xcore.xbias.pc)={vdd < 1.71 ? 1.207 : vdd < 1.89 ? 1.381 : 1.534}
.nodeset v(xcore.xbias.kick)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}

* LATCHES
* Decided states, the same at every corner, so that no comparator starts metastable.
.nodeset v(d6)={vdd}
.nodeset v(d5)={vdd}
.nodeset v(d4)={vdd}
.nodeset v(d3)=0
.nodeset v(d2)=0
.nodeset v(d1)=0
.nodeset v(d0)=0
.nodeset v(xcore.db0)={vdd}
.nodeset v(xcore.db1)={vdd}
.nodeset v(xcore.db2)={vdd}
.nodeset v(xcore.db3)={vdd}
.nodeset v(xcore.db4)=0
.nodeset v(xcore.db5)=0
.nodeset v(xcore.db6)=0
.nodeset v(xcore.xcmp0.xset)={vdd}
.nodeset v(xcore.xcmp0.xreset)={vdd}
.nodeset v(xcore.xcmp0.set)=0
.nodeset v(xcore.xcmp0.reset)={vdd}
.nodeset v(xcore.xcmp1.xset)={vdd}
.nodeset v(xcore.xcmp1.xreset)={vdd}
.nodeset v(xcore.xcmp1.set)=0
.nodeset v(xcore.xcmp1.reset)={vdd}
.nodeset v(xcore.xcmp2.xset)={vdd}
.nodeset v(xcore.xcmp2.xreset)={vdd}
.nodeset v(xcore.xcmp2.set)=0
.nodeset v(xcore.xcmp2.reset)={vdd}
.nodeset v(xcore.xcmp3.xset)={vdd}
.nodeset v(xcore.xcmp3.xreset)={vdd}
.nodeset v(xcore.xcmp3.set)=0
.nodeset v(xcore.xcmp3.reset)={vdd}
.nodeset v(xcore.xcmp4.xset)={vdd}
.nodeset v(xcore.xcmp4.xreset)={vdd}
.nodeset v(xcore.xcmp4.set)={vdd}
.nodeset v(xcore.xcmp4.reset)=0
.nodeset v(xcore.xcmp5.xset)={vdd}
.nodeset v(xcore.xcmp5.xreset)={vdd}
.nodeset v(xcore.xcmp5.set)={vdd}
.nodeset v(xcore.xcmp5.reset)=0
.nodeset v(xcore.xcmp6.xset)={vdd}
.nodeset v(xcore.xcmp6.xreset)={vdd}
.nodeset v(xcore.xcmp6.set)={vdd}
.nodeset v(xcore.xcmp6.reset)=0

* OTHER NODES
.nodeset v(xcore.vcmi)={vdd < 1.71 ? 0.471 : vdd < 1.89 ? 0.471 : 0.471}
.nodeset v(xcore.t2)={vdd < 1.71 ? 0.543 : vdd < 1.89 ? 0.543 : 0.543}
.nodeset v(xcore.t3)={vdd < 1.71 ? 0.614 : vdd < 1.89 ? 0.614 : 0.614}
.nodeset v(xcore.t4)={vdd < 1.71 ? 0.685 : vdd < 1.89 ? 0.685 : 0.685}
.nodeset v(xcore.t5)={vdd < 1.71 ? 0.757 : vdd < 1.89 ? 0.757 : 0.757}
.nodeset v(xcore.vcmo)={vdd < 1.71 ? 0.828 : vdd < 1.89 ? 0.828 : 0.828}
.nodeset v(xcore.t7)={vdd < 1.71 ? 0.900 : vdd < 1.89 ? 0.900 : 0.900}
.nodeset v(xcore.t8)={vdd < 1.71 ? 0.971 : vdd < 1.89 ? 0.971 : 0.971}
.nodeset v(xcore.t9)={vdd < 1.71 ? 1.043 : vdd < 1.89 ? 1.043 : 1.043}
.nodeset v(xcore.t10)={vdd < 1.71 ? 1.114 : vdd < 1.89 ? 1.114 : 1.114}
.nodeset v(xcore.t11)={vdd < 1.71 ? 1.185 : vdd < 1.89 ? 1.185 : 1.185}
.nodeset v(xcore.t12)={vdd < 1.71 ? 1.257 : vdd < 1.89 ? 1.257 : 1.257}
.nodeset v(xcore.t13)={vdd < 1.71 ? 1.328 : vdd < 1.89 ? 1.328 : 1.328}
.nodeset v(xcore.xphases.clkb)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xphases.xa)={vdd < 1.71 ? 1.567 : vdd < 1.89 ? 1.650 : 1.422}
.nodeset v(xcore.xphases.x1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xphases.d2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xphases.xb)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xphases.x2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xphases.d1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.p1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.p2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.p1eb)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.p1e)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xphases.na)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xphases.nc)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.p1b)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.lat)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.latb)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xphases.w2)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xphases.z2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.p2b)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.p2ib)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.inten)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xphases.ni)={vdd < 1.71 ? 1.235 : vdd < 1.89 ? 1.475 : 1.617}
.nodeset v(xcore.p2i)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xctlbuf.rstix)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.rsti)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xctlbuf.presetx)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.preset)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xctlbuf.intenx)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.chopb)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.chop)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.btp)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.bbp)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.gp)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.kp)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.gxp)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.btn)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.bbn)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.gn)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.kn)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.gxn)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab0)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya0)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.a0)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb0)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb0)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.b0)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab1)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya1)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.a1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb1)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.b1)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya2)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.a2)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb2)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb2)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.b2)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab3)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya3)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.a3)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb3)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb3)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.b3)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab4)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya4)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.a4)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb4)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb4)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.b4)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab5)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya5)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.a5)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb5)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb5)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.b5)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.ab6)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.ya6)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.001}
.nodeset v(xcore.xsampler.a6)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bb6)={vdd < 1.71 ? 1.620 : vdd < 1.89 ? 1.800 : 1.980}
.nodeset v(xcore.xsampler.yb6)={vdd < 1.71 ? 0.009 : vdd < 1.89 ? 0.030 : 0.039}
.nodeset v(xcore.xsampler.b6)={vdd < 1.71 ? 0.000 : vdd < 1.89 ? 0.000 : 0.000}
.nodeset v(xcore.xsampler.bpp0)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.topp)={vdd < 1.71 ? 0.443 : vdd < 1.89 ? 0.471 : 0.463}
.nodeset v(xcore.xsampler.bpp1)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpp2)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpp3)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpp4)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpp5)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpp6)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.285}
.nodeset v(xcore.xsampler.bpn0)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.topn)={vdd < 1.71 ? 0.443 : vdd < 1.89 ? 0.471 : 0.463}
.nodeset v(xcore.xsampler.bpn1)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.bpn2)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.bpn3)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.bpn4)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.bpn5)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xsampler.bpn6)={vdd < 1.71 ? 0.548 : vdd < 1.89 ? 0.601 : 0.283}
.nodeset v(xcore.xota.gatep)={vdd < 1.71 ? 0.471 : vdd < 1.89 ? 0.471 : 0.471}
.nodeset v(xcore.xota.gaten)={vdd < 1.71 ? 0.471 : vdd < 1.89 ? 0.471 : 0.471}
.nodeset v(xcore.xota.tail)={vdd < 1.71 ? 1.089 : vdd < 1.89 ? 1.022 : 0.948}
.nodeset v(xcore.xota.draina)={vdd < 1.71 ? 0.329 : vdd < 1.89 ? 0.322 : 0.340}
.nodeset v(xcore.xota.drainb)={vdd < 1.71 ? 0.329 : vdd < 1.89 ? 0.322 : 0.340}
.nodeset v(xcore.xota.folda)={vdd < 1.71 ? 0.333 : vdd < 1.89 ? 0.325 : 0.343}
.nodeset v(xcore.xota.foldb)={vdd < 1.71 ? 0.333 : vdd < 1.89 ? 0.325 : 0.343}
.nodeset v(xcore.xota.sourcea)={vdd < 1.71 ? 1.210 : vdd < 1.89 ? 1.379 : 1.528}
.nodeset v(xcore.xota.sourceb)={vdd < 1.71 ? 1.210 : vdd < 1.89 ? 1.379 : 1.528}
.nodeset v(xcore.xota.topa)={vdd < 1.71 ? 1.219 : vdd < 1.89 ? 1.385 : 1.533}
.nodeset v(xcore.xota.topb)={vdd < 1.71 ? 1.219 : vdd < 1.89 ? 1.385 : 1.533}
.nodeset v(xcore.xota.sensep)={vdd < 1.71 ? 0.828 : vdd < 1.89 ? 0.828 : 0.828}
.nodeset v(xcore.xota.basep)={vdd < 1.71 ? 0.777 : vdd < 1.89 ? 0.767 : 0.768}
.nodeset v(xcore.xota.sensen)={vdd < 1.71 ? 0.828 : vdd < 1.89 ? 0.828 : 0.828}
.nodeset v(xcore.xota.basen)={vdd < 1.71 ? 0.777 : vdd < 1.89 ? 0.767 : 0.768}
.nodeset v(xcore.xcmp0.bottomp)={vdd < 1.71 ? 0.614 : vdd < 1.89 ? 0.614 : 0.614}
.nodeset v(xcore.xcmp0.bottomn)={vdd < 1.71 ? 1.043 : vdd < 1.89 ? 1.043 : 1.043}
.nodeset v(xcore.xcmp0.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp0.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp0.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp0.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp1.bottomp)={vdd < 1.71 ? 0.685 : vdd < 1.89 ? 0.685 : 0.685}
.nodeset v(xcore.xcmp1.bottomn)={vdd < 1.71 ? 0.971 : vdd < 1.89 ? 0.971 : 0.971}
.nodeset v(xcore.xcmp1.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp1.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp1.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp1.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp2.bottomp)={vdd < 1.71 ? 0.757 : vdd < 1.89 ? 0.757 : 0.757}
.nodeset v(xcore.xcmp2.bottomn)={vdd < 1.71 ? 0.900 : vdd < 1.89 ? 0.900 : 0.900}
.nodeset v(xcore.xcmp2.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp2.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp2.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp2.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp3.bottomp)={vdd < 1.71 ? 0.828 : vdd < 1.89 ? 0.828 : 0.828}
.nodeset v(xcore.xcmp3.bottomn)={vdd < 1.71 ? 0.828 : vdd < 1.89 ? 0.828 : 0.828}
.nodeset v(xcore.xcmp3.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp3.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp3.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp3.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp4.bottomp)={vdd < 1.71 ? 0.900 : vdd < 1.89 ? 0.900 : 0.900}
.nodeset v(xcore.xcmp4.bottomn)={vdd < 1.71 ? 0.757 : vdd < 1.89 ? 0.757 : 0.757}
.nodeset v(xcore.xcmp4.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp4.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp4.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp4.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp5.bottomp)={vdd < 1.71 ? 0.971 : vdd < 1.89 ? 0.971 : 0.971}
.nodeset v(xcore.xcmp5.bottomn)={vdd < 1.71 ? 0.685 : vdd < 1.89 ? 0.685 : 0.685}
.nodeset v(xcore.xcmp5.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp5.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp5.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp5.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
.nodeset v(xcore.xcmp6.bottomp)={vdd < 1.71 ? 1.043 : vdd < 1.89 ? 1.043 : 1.043}
.nodeset v(xcore.xcmp6.bottomn)={vdd < 1.71 ? 0.614 : vdd < 1.89 ? 0.614 : 0.614}
.nodeset v(xcore.xcmp6.tail)={vdd < 1.71 ? 1.104 : vdd < 1.89 ? 1.052 : 0.998}
.nodeset v(xcore.xcmp6.ampn)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp6.ampp)={vdd < 1.71 ? 0.350 : vdd < 1.89 ? 0.355 : 0.380}
.nodeset v(xcore.xcmp6.source)={vdd < 1.71 ? 1.613 : vdd < 1.89 ? 1.800 : 1.943}
