v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bandgap cold start: VDD from 0 V in ramp_us, the state 250 us after the ramp} 0 -300 0 0 0.5 0.5 {}
C {vsource.sym} 100 0 0 0 {name=VDD value="dc \{vdd\} pwl 0 0 \{ramp_us * 1e-6\} \{vdd\}" savecurrent=false}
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
C {code.sym} 400 650 0 0 {name=START only_toplevel=false
value=".ic v(xdut.a)=0 v(xdut.b)=0 v(xdut.g)=0 v(xdut.x)=0 v(xdut.y)=0 v(xdut.tail)=0 v(vcore)=0 v(vref)=0
+ v(xdut.s1)=0 v(xdut.s2)=0 v(xdut.s3)=0 v(xdut.s8)=0 v(xdut.s9)=0 v(xdut.s7)=0 v(xdut.s10)=0 v(xdut.s11)=0
+ v(xdut.p)=0 v(xdut.t)=0 v(xdut.dly)=0 v(xdut.sfg)=0 v(xdut.e8)=0 v(xdut.e3)=0 v(xdut.xd)=0 v(xdut.sxd)=0
+ v(xdut.o1)=0 v(xdut.o2)=0 v(xdut.da1)=0 v(xdut.db2)=0 v(xdut.ct1)=0 v(xdut.ct2)=0 v(xdut.hd)=0 v(xdut.q)=0 v(xdut.ht)=0 v(xdut.hm)=0 v(xdut.hc)=0 v(xdut.hb)=0
+ v(xdut.dlyb)=0"}
C {code_shown.sym} 0 650 0 0 {name=FIGURES only_toplevel=false
value="* No operating point: every node starts at 0 V, and the transient runs at
* the reltol of tb_startup's transient
.tran \{max(ramp_us * 5e-10, 1e-7)\} \{ramp_us * 1e-6 + 250e-6\} 0 \{max(ramp_us * 5e-10, 1e-7)\} uic
.control
set num_threads=1
option reltol=1e-4
run
let last = length(time) - 1
let ibranch_end_ua = (v(xdut.b)[last] - v(xdut.e8)[last]) / v(r1_replica)[last]
let p_end_v = v(xdut.p)[last]
let sfg_end_v = v(xdut.sfg)[last]
let vref_end_v = v(vref)[last]
print ibranch_end_ua p_end_v sfg_end_v vref_end_v
.endc
"}
