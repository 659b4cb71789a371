v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bandgap operating point by source stepping: every source raised from 0 V, through the start-up's hold} 0 -300 0 0 0.5 0.5 {}
C {vsource.sym} 100 0 0 0 {name=VDD value="dc \{vdd\} pwl 0 0 1u \{vdd\}" savecurrent=false}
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
C {code.sym} 400 650 0 0 {name=START_UP_ON only_toplevel=false
value="* The start-up as it holds the core during a cold start, for the Newton
* run that follows a failed source stepping: MT off, so RT's nodes low and
* RP's high, and MXD conducting. A node named twice keeps its last value.
.nodeset v(xdut.p)=1.8 v(xdut.t)=0 v(xdut.xd)=0.6 v(xdut.rt_1)=0 v(xdut.rt_2)=0 v(xdut.rt_3)=0 v(xdut.rt_4)=0 v(xdut.rp_1)=1.8
+ v(xdut.rp_2)=1.8 v(xdut.rp_3)=1.8 v(xdut.rp_4)=1.8 v(xdut.rp_5)=1.8 v(xdut.rp_6)=1.8
* Every inner node of the long resistor chains near the PTAT state, because
* from 0 V Newton overflowed in the kit's res_xhigh_po in a few samples
.nodeset v(xdut.rf_1)=1.2 v(xdut.rf_2)=1.2 v(xdut.rf_3)=1.2 v(xdut.rf_4)=1.2 v(xdut.rf_5)=1.2 v(xdut.rf_6)=1.2 v(xdut.rf_7)=1.2 v(xdut.rf_8)=1.2
+ v(xdut.rf_9)=1.2 v(xdut.rf_10)=1.2 v(xdut.rf_11)=1.2 v(xdut.rf_12)=1.2 v(xdut.rf_13)=1.2 v(xdut.rf_14)=1.2 v(xdut.rf_15)=1.2 v(xdut.rf_16)=1.2
+ v(xdut.rf_17)=1.2 v(xdut.rf_18)=1.2 v(xdut.rf_19)=1.2 v(xdut.rf_20)=1.2 v(xdut.rf_21)=1.2 v(xdut.rf_22)=1.2 v(xdut.rf_23)=1.2 v(xdut.rf_24)=1.2
+ v(xdut.rf_25)=1.2 v(xdut.rf_26)=1.2 v(xdut.rf_27)=1.2 v(xdut.rf_28)=1.2 v(xdut.rf_29)=1.2 v(xdut.rf_30)=1.2 v(xdut.rf_31)=1.2 v(xdut.rf_32)=1.2
+ v(xdut.rf_33)=1.2 v(xdut.rf_34)=1.2 v(xdut.rf_35)=1.2 v(xdut.rf_36)=1.2 v(xdut.rf_37)=1.2 v(xdut.rf_38)=1.2 v(xdut.rf_39)=1.2 v(xdut.rf_40)=1.2
+ v(xdut.rf_41)=1.2 v(xdut.rf_42)=1.2 v(xdut.rf_43)=1.2 v(xdut.rf_44)=1.2 v(xdut.rf_45)=1.2 v(xdut.rf_46)=1.2 v(xdut.rf_47)=1.2 v(xdut.rf_48)=1.2
+ v(xdut.rf_49)=1.2 v(xdut.rf_50)=1.2 v(xdut.rf_51)=1.2 v(xdut.rf_52)=1.2 v(xdut.rf_53)=1.2 v(xdut.rf_54)=1.2 v(xdut.rf_55)=1.2 v(xdut.rf_56)=1.2
+ v(xdut.rf_57)=1.2 v(xdut.rf_58)=1.2 v(xdut.rf_59)=1.2 v(xdut.rf_60)=1.2 v(xdut.rf_61)=1.2 v(xdut.rf_62)=1.2 v(xdut.rf_63)=1.2 v(xdut.rf_64)=1.2
+ v(xdut.rf_65)=1.2 v(xdut.rf_66)=1.2 v(xdut.rf_67)=1.2 v(xdut.rf_68)=1.2 v(xdut.rf_69)=1.2 v(xdut.rf_70)=1.2 v(xdut.rf_71)=1.2 v(xdut.rf_72)=1.2
+ v(xdut.rf_73)=1.2 v(xdut.rf_74)=1.2 v(xdut.rf_75)=1.2 v(xdut.rf_76)=1.2 v(xdut.rf_77)=1.2 v(xdut.rf_78)=1.2 v(xdut.rf_79)=1.2 v(xdut.rf_80)=1.2
+ v(xdut.rf_81)=1.2 v(xdut.rf_82)=1.2 v(xdut.rf_83)=1.2 v(xdut.rf_84)=1.2 v(xdut.rf_85)=1.2 v(xdut.rf_86)=1.2 v(xdut.rf_87)=1.2 v(xdut.rf_88)=1.2
+ v(xdut.rf_89)=1.2 v(xdut.rf_90)=1.2 v(xdut.rf_91)=1.2 v(xdut.rf_92)=1.2 v(xdut.rf_93)=1.2 v(xdut.rf_94)=1.2 v(xdut.rf_95)=1.2 v(xdut.rf_96)=1.2
+ v(xdut.rf_97)=1.2 v(xdut.rf_98)=1.2 v(xdut.rf_99)=1.2 v(xdut.rf_100)=1.2 v(xdut.rf_101)=1.2 v(xdut.rf_102)=1.2 v(xdut.rf_103)=1.2 v(xdut.rf_104)=1.2
+ v(xdut.rf_105)=1.2 v(xdut.rf_106)=1.2 v(xdut.rf_107)=1.2 v(xdut.rf_108)=1.2 v(xdut.rf_109)=1.2 v(xdut.rf_110)=1.2 v(xdut.rf_111)=1.2 v(xdut.rf_112)=1.2
+ v(xdut.rf_113)=1.2 v(xdut.rf_114)=1.2 v(xdut.rf_115)=1.2 v(xdut.rf_116)=1.2 v(xdut.rf_117)=1.2 v(xdut.rf_118)=1.2 v(xdut.rf_119)=1.2 v(xdut.rf_120)=1.2
+ v(xdut.rf_121)=1.2 v(xdut.rf_122)=1.2 v(xdut.rf_123)=1.2 v(xdut.rf_124)=1.2 v(xdut.rf_125)=1.2 v(xdut.rf_126)=1.2 v(xdut.rf_127)=1.2 v(xdut.rf_128)=1.2
+ v(xdut.rf_129)=1.2 v(xdut.rf_130)=1.2 v(xdut.rf_131)=1.2 v(xdut.rf_132)=1.2 v(xdut.rf_133)=1.2 v(xdut.rf_134)=1.2 v(xdut.rf_135)=1.2 v(xdut.rf_136)=1.2
+ v(xdut.rf_137)=1.2 v(xdut.rf_138)=1.2 v(xdut.rf_139)=1.2 v(xdut.rf_140)=1.2 v(xdut.rf_141)=1.2 v(xdut.rf_142)=1.2 v(xdut.rf_143)=1.2 v(xdut.rf_144)=1.2
+ v(xdut.rf_145)=1.2 v(xdut.rf_146)=1.2 v(xdut.rf_147)=1.2 v(xdut.rs1_1)=1.7865 v(xdut.rs1_2)=1.7730 v(xdut.rs1_3)=1.7595 v(xdut.rs2_1)=1.7865 v(xdut.rs2_2)=1.7730
+ v(xdut.rs2_3)=1.7595 v(xdut.rs3_1)=1.7865 v(xdut.rs3_2)=1.7730 v(xdut.rs3_3)=1.7595 v(xdut.rs8_1)=1.7865 v(xdut.rs8_2)=1.7730 v(xdut.rs8_3)=1.7595 v(xdut.rs9_1)=1.7865
+ v(xdut.rs9_2)=1.7730 v(xdut.rs9_3)=1.7595 v(xdut.rs7_1)=0.0405 v(xdut.rs7_2)=0.0270 v(xdut.rs7_3)=0.0135 v(xdut.rs10_1)=0.0473 v(xdut.rs10_2)=0.0405 v(xdut.rs10_3)=0.0338
+ v(xdut.rs10_4)=0.0270 v(xdut.rs10_5)=0.0203 v(xdut.rs10_6)=0.0135 v(xdut.rs10_7)=0.0067 v(xdut.rs11_1)=0.0473 v(xdut.rs11_2)=0.0405 v(xdut.rs11_3)=0.0338 v(xdut.rs11_4)=0.0270
+ v(xdut.rs11_5)=0.0203 v(xdut.rs11_6)=0.0135 v(xdut.rs11_7)=0.0067 v(xdut.r1_1)=0.6375 v(xdut.r1_2)=0.6250 v(xdut.r1_3)=0.6125 v(xdut.r2_1)=1.1870 v(xdut.r2_2)=1.1741
+ v(xdut.r2_3)=1.1611 v(xdut.r2_4)=1.1481 v(xdut.r2_5)=1.1352 v(xdut.r2_6)=1.1222 v(xdut.r2_7)=1.1093 v(xdut.r2_8)=1.0963 v(xdut.r2_9)=1.0833 v(xdut.r2_10)=1.0704
+ v(xdut.r2_11)=1.0574 v(xdut.r2_12)=1.0444 v(xdut.r2_13)=1.0315 v(xdut.r2_14)=1.0185 v(xdut.r2_15)=1.0055 v(xdut.r2_16)=0.9926 v(xdut.r2_17)=0.9796 v(xdut.r2_18)=0.9667
+ v(xdut.r2_19)=0.9537 v(xdut.r2_20)=0.9407 v(xdut.r2_21)=0.9278 v(xdut.r2_22)=0.9148 v(xdut.r2_23)=0.9018 v(xdut.r2_24)=0.8889 v(xdut.r2_25)=0.8759 v(xdut.r2_26)=0.8630
+ v(xdut.r2_27)=0.8500 v(xdut.r2_28)=0.8370 v(xdut.r2_29)=0.8241 v(xdut.r2_30)=0.8111 v(xdut.r2_31)=0.7981 v(xdut.r2_32)=0.7852 v(xdut.r2_33)=0.7722 v(xdut.r2_34)=0.7592
+ v(xdut.r2_35)=0.7463 v(xdut.r2_36)=0.7333 v(xdut.r2_37)=0.7204 v(xdut.r2_38)=0.7074"}
C {code_shown.sym} 0 300 0 0 {name=FIGURES only_toplevel=false
value=".csparam vdd_set=\{vdd\}
.control
set num_threads=1
* Source stepping raises VDD from 0 V in steps, each solved from the last,
* so P rises with VDD while T is low, as in a slow cold start, and the
* solution stays in the start-up's hold where the hold can persist. Where
* the hold ends in a fold, stepping fails and ngspice's transient fallback
* took over; its point was once at VDD = 0 V, and once with P and the
* branch current both near zero, which no settled state has. Source
* stepping also once ended on a false point with T and RT's nodes at
* -28 kV, where the kit's res_xhigh_po turns negative. Each of these is
* solved again by Newton from the held start above. No false-point retry
* of tb_op follows, because the hold is a state that those retries leave.
* Where ngspice's transient fallback gives the point, VREF, 4.3 ms behind
* RF and CF, is not at its DC value; the rows read P and SF's gate only.
optran 0 0 1 100n 10u 0
op
let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
let p_v = v(xdut.p)
let sfg_v = v(xdut.sfg)
let vref_v = v(vref)
let off_supply = abs(v(vdd) - vdd_set) gt 0.01 * vdd_set
let off_range = abs(v(xdut.t) - vdd_set / 2) gt vdd_set or abs(v(xdut.rt_2) - vdd_set / 2) gt vdd_set or abs(v(vcore) - vdd_set / 2) gt vdd_set
let unsettled = p_v lt v(vdd) / 2 and ibranch_ua lt 1.01
if off_supply or off_range or unsettled
  echo bench: source stepping left no settled state at the supply and the point is solved again by Newton from the held start
  optran 1 1 0 100n 10u 0
  op
  let ibranch_ua = (v(xdut.b) - v(xdut.e8)) / v(r1_replica)
  let p_v = v(xdut.p)
  let sfg_v = v(xdut.sfg)
  let vref_v = v(vref)
  let off_supply = abs(v(vdd) - vdd_set) gt 0.01 * vdd_set
  let off_range = abs(v(xdut.t) - vdd_set / 2) gt vdd_set or abs(v(xdut.rt_2) - vdd_set / 2) gt vdd_set or abs(v(vcore) - vdd_set / 2) gt vdd_set
  let unsettled = p_v lt v(vdd) / 2 and ibranch_ua lt 1.01
end
if off_supply
  echo bench: the operating point is not at the supply of the run
  quit 1
end
if off_range
  echo bench: a false operating point with T or RT or VCORE outside the supply
  quit 1
end
if unsettled
  echo bench: no settled operating point as P is low with the core off
  quit 1
end
print ibranch_ua p_v sfg_v vref_v
.endc
"}
