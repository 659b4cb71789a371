v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bandgap supply dip: 1.8 V, 0.5 V for 200 us, then 1.8 V again in 1 us} 0 -300 0 0 0.5 0.5 {}
C {vsource.sym} 100 0 0 0 {name=VDD value="dc \{vdd\} pwl 0 0 1u \{vdd\} 300u \{vdd\} 301u 0.5 501u 0.5 502u \{vdd\}" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=0}
C {bandgap.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 500 -20 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 500 20 0 1 {name=l4 lab=VCORE}
C {capa.sym} 600 30 0 0 {name=CL value=1p m=1}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 600 60 0 0 {name=l6 lab=0}
C {isource.sym} 760 -60 0 0 {name=IREP value=1u}
C {lab_pin.sym} 760 -90 0 0 {name=l10 lab=0}
C {lab_pin.sym} 760 -30 0 0 {name=l11 lab=R1_REPLICA}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 0 0 0 {name=RREP1 L=12.660 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=R1_REPLICA}
C {lab_pin.sym} 900 30 0 0 {name=l13 lab=R1_REPLICA_1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=0}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 100 0 0 {name=RREP2 L=12.660 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l15 lab=R1_REPLICA_1}
C {lab_pin.sym} 900 130 0 0 {name=l16 lab=R1_REPLICA_2}
C {lab_pin.sym} 880 100 0 0 {name=l17 lab=0}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 200 0 0 {name=RREP3 L=12.660 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l18 lab=R1_REPLICA_2}
C {lab_pin.sym} 900 230 0 0 {name=l19 lab=R1_REPLICA_3}
C {lab_pin.sym} 880 200 0 0 {name=l20 lab=0}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 300 0 0 {name=RREP4 L=12.660 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l21 lab=R1_REPLICA_3}
C {lab_pin.sym} 900 330 0 0 {name=l22 lab=0}
C {lab_pin.sym} 880 300 0 0 {name=l23 lab=0}
T {R1 replica: four units as R1 draws them, 1 uA} 780 -160 0 0 0.3 0.3 {}
C {code.sym} 400 450 0 0 {name=NODESET only_toplevel=false
value="tcleval([exec cat $env(POHAKU_ROOT)/xschem/nodeset.spice]
+ v(xdut.g)=0.65
)"}
C {code.sym} 400 650 0 0 {name=START only_toplevel=false
value=".ic v(xdut.a)=0 v(xdut.b)=0 v(xdut.g)=0 v(xdut.x)=0 v(xdut.y)=0 v(xdut.tail)=0 v(vcore)=0 v(vref)=0
+ v(xdut.s1)=0 v(xdut.s2)=0 v(xdut.s3)=0 v(xdut.s8)=0 v(xdut.s9)=0 v(xdut.s7)=0 v(xdut.s10)=0 v(xdut.s11)=0
+ v(xdut.p)=0 v(xdut.t)=0 v(xdut.dly)=0 v(xdut.sfg)=0 v(xdut.e8)=0 v(xdut.e3)=0 v(xdut.xd)=0 v(xdut.sxd)=0
+ v(xdut.o1)=0 v(xdut.o2)=0 v(xdut.da1)=0 v(xdut.db2)=0 v(xdut.ct1)=0 v(xdut.ct2)=0 v(xdut.hd)=0 v(xdut.q)=0 v(xdut.ht)=0 v(xdut.hm)=0 v(xdut.hc)=0 v(xdut.hb)=0
+ v(xdut.dlyb)=0"}
C {code.sym} 0 300 0 0 {name=OPERATING_POINT only_toplevel=false
value="tcleval(.control
set num_threads=1
[exec cat $env(POHAKU_ROOT)/xschem/op_retry.ctl]
.endc
)"}
C {code_shown.sym} 0 650 0 0 {name=FIGURES only_toplevel=false
value=".control
print ibranch_ua
if ibranch_ua lt 1.01
  echo bench: the core is off at its DC operating point
  quit 1
end
let vref_dc = v(vref)
print vref_dc
set vref_dc = \\"$&vref_dc\\"

* The transient needs less than the operating point's reltol of 1e-5, which
* made it three to four times slower at 125 C for the same settling time.
option reltol=1e-4

* From 0 V at every node, as in tb_op. The dip ends at 501 us and VDD is
* back at 502 us.
tran 0.2u 752u 0 0.2u uic
let vref_dc = time * 0 + $vref_dc
let dip_end = time * 0 + 501u
let ramp_end = time * 0 + 502u
set wr_singlescale
set wr_vecnames
wrdata dip.txt v(vref) v(vdd) v(xdut.b) v(xdut.e8) v(r1_replica) v(xdut.x) v(xdut.g) vref_dc dip_end ramp_end
.endc
"}
