* A start near the PTAT state for every node that hangs from gates or from
* devices that may start off. From elsewhere the first step of ngspice can
* reach kilovolts, where the kit's res_xhigh_po overflows or turns negative
* and the operating point settles on a false point.
.nodeset v(xdut.a)=0.65 v(xdut.b)=0.65 v(xdut.x)=0.6 v(xdut.y)=0.6 v(xdut.tail)=1.2
+ v(vcore)=1.2 v(vref)=1.2 v(xdut.s1)=1.75 v(xdut.s2)=1.75 v(xdut.s3)=1.75 v(xdut.s8)=1.75 v(xdut.s9)=1.75
+ v(xdut.s7)=0.05 v(xdut.s10)=0.05 v(xdut.s11)=0.05 v(xdut.p)=0 v(xdut.t)=1.6 v(xdut.dly)=1.8 v(xdut.sfg)=1.8
+ v(xdut.e8)=0.6 v(xdut.e3)=0.7 v(xdut.xd)=0 v(xdut.sxd)=0 v(xdut.o1)=0 v(xdut.o2)=0 v(xdut.da1)=0.5 v(xdut.db2)=0.5
+ v(xdut.ct1)=1.2 v(xdut.ct2)=1.2 v(xdut.hd)=0.57 v(xdut.q)=1.5 v(xdut.ht)=0.6 v(xdut.hm)=0.77 v(xdut.hc)=1.75 v(xdut.hb)=0 v(xdut.dlyb)=0
+ v(xdut.rt_1)=1.33 v(xdut.rt_2)=1.0 v(xdut.rt_3)=0.67 v(xdut.rt_4)=0.33 v(xdut.rh_1)=1.65
+ v(xdut.rp_1)=1.54 v(xdut.rp_2)=1.29 v(xdut.rp_3)=1.03 v(xdut.rp_4)=0.77 v(xdut.rp_5)=0.51 v(xdut.rp_6)=0.26 v(xdut.su)=1.8
