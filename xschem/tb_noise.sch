v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bandgap output noise at VREF and VCORE, VDD as the input} 0 -300 0 0 0.5 0.5 {}
C {vsource.sym} 100 0 0 0 {name=VDD value="dc \{vdd\} ac 1" savecurrent=false}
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
C {code.sym} 0 300 0 0 {name=OPERATING_POINT only_toplevel=false
value="tcleval(.control
set num_threads=1
* On the plain-resistor copy of the extracted netlist at tt, -40 C, Newton
* from the nodeset needs more than the 100 steps that the configuration
* sets, and gmin stepping then took over. 500 steps reach the same point.
option itl1=500
[exec cat $env(POHAKU_ROOT)/xschem/op_retry.ctl]
.endc
)"}
C {code_shown.sym} 0 650 0 0 {name=FIGURES only_toplevel=false
value=".control
print ibranch_ua
if ibranch_ua lt 1.01
  echo bench: the core is off, the branch current is below a third of its 3.03 uA
  quit 1
end
let va_vb_mv = (v(xdut.a) - v(xdut.b)) * 1e3
print va_vb_mv
if abs(va_vb_mv) gt 3
  echo bench: VA - VB is above 3 mV, so the loop does not regulate
  quit 1
end

* Each noise run leaves its spectrum in the plot before its totals
set wr_singlescale
set wr_vecnames
noise v(vref) vdd dec 20 10 100k
let ngspice_vref_uvrms = onoise_total * 1e6
print ngspice_vref_uvrms
setplot previous
wrdata noise_vref.txt onoise_spectrum
noise v(vcore) vdd dec 20 10 100k
let ngspice_vcore_uvrms = onoise_total * 1e6
print ngspice_vcore_uvrms
setplot previous
wrdata noise_vcore.txt onoise_spectrum
.endc
"}
