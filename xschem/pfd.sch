v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -370 -40 -370 {}
N 40 -370 200 -370 {}
N 320 -360 360 -360 {}
N 360 -360 390 -360 {}
N 390 -360 560 -360 {}
N 360 -360 360 -440 {}
N 360 -440 840 -440 {}
N 840 -440 840 -370 {}
N 840 -370 880 -370 {}
N 390 -360 390 -30 {}
N 390 -30 580 -30 {}
N 680 -350 720 -350 {}
N 720 -350 880 -350 {}
N 720 -350 720 -280 {}
N 720 -280 510 -280 {}
N 510 -280 510 -170 {}
N 510 -170 560 -170 {}
N 510 -170 510 -10 {}
N 510 -10 580 -10 {}
N 680 -160 740 -160 {}
N 740 -160 740 -240 {}
N 740 -240 480 -240 {}
N 480 -240 480 -340 {}
N 480 -340 560 -340 {}
N 540 -90 540 -150 {}
N 540 -150 560 -150 {}
N 860 -90 860 -330 {}
N 860 -330 880 -330 {}
N 1340 -90 860 -90 {}
N 860 -90 540 -90 {}
N 1000 -350 1040 -350 {}
N 1040 -350 1160 -350 {}
N 1040 -350 1040 -480 {}
N 1040 -480 160 -480 {}
N 160 -480 160 -350 {}
N 160 -350 200 -350 {}
N 1240 -350 1280 -350 {}
N -120 370 -40 370 {}
N 40 370 200 370 {}
N 320 360 360 360 {}
N 360 360 390 360 {}
N 390 360 560 360 {}
N 360 360 360 440 {}
N 360 440 840 440 {}
N 840 440 840 370 {}
N 840 370 880 370 {}
N 390 360 390 30 {}
N 390 30 580 30 {}
N 680 350 720 350 {}
N 720 350 880 350 {}
N 720 350 720 280 {}
N 720 280 510 280 {}
N 510 280 510 170 {}
N 510 170 560 170 {}
N 510 170 510 10 {}
N 510 10 580 10 {}
N 680 160 740 160 {}
N 740 160 740 240 {}
N 740 240 480 240 {}
N 480 240 480 340 {}
N 480 340 560 340 {}
N 540 90 540 150 {}
N 540 150 560 150 {}
N 860 90 860 330 {}
N 860 330 880 330 {}
N 1340 90 860 90 {}
N 860 90 540 90 {}
N 1000 350 1040 350 {}
N 1040 350 1160 350 {}
N 1040 350 1040 480 {}
N 1040 480 160 480 {}
N 160 480 160 350 {}
N 160 350 200 350 {}
N 1240 350 1280 350 {}
N 710 0 750 0 {}
N 760 10 1040 10 {bus=true}
N 1120 10 1300 10 {bus=true}
N 1310 0 1340 0 {}
N 1340 0 1340 -90 {}
N 1340 0 1340 90 {}
C {gates/inv.sym} 0 -370 0 0 {name=XIN_REF size=logic}
C {gates/nand2.sym} 260 -360 0 0 {name=XEDGE_REF size=logic}
C {gates/nand2.sym} 620 -350 0 0 {name=XLATCH_REF size=logic}
C {gates/nand2.sym} 620 -160 0 0 {name=XCLEAR_REF size=logic}
C {gates/nand3.sym} 940 -350 0 0 {name=XUPB size=logic}
C {gates/inv.sym} 1200 -350 0 0 {name=XUP size=logic}
C {ipin.sym} -120 -370 0 0 {name=p1 lab=REF}
C {lab_wire.sym} 130 -370 0 0 {name=l2 lab=REFB}
C {lab_wire.sym} 600 -440 0 0 {name=l3 lab=REF_EDGE}
C {lab_wire.sym} 700 -280 0 0 {name=l4 lab=REF_HOLD}
C {lab_wire.sym} 720 -240 0 0 {name=l5 lab=REF_HOLDB}
C {lab_wire.sym} 1140 -350 0 0 {name=l6 lab=UPB}
C {opin.sym} 1280 -350 0 0 {name=p7 lab=UP}
C {gates/inv.sym} 0 370 2 1 {name=XIN_DIV size=logic}
C {gates/nand2.sym} 260 360 2 1 {name=XEDGE_DIV size=logic}
C {gates/nand2.sym} 620 350 2 1 {name=XLATCH_DIV size=logic}
C {gates/nand2.sym} 620 160 2 1 {name=XCLEAR_DIV size=logic}
C {gates/nand3.sym} 940 350 2 1 {name=XDNB size=logic}
C {gates/inv.sym} 1200 350 2 1 {name=XDN size=logic}
C {ipin.sym} -120 370 0 0 {name=p8 lab=DIV}
C {lab_wire.sym} 130 370 0 0 {name=l9 lab=DIVB}
C {lab_wire.sym} 600 440 0 0 {name=l10 lab=DIV_EDGE}
C {lab_wire.sym} 700 280 0 0 {name=l11 lab=DIV_HOLD}
C {lab_wire.sym} 720 240 0 0 {name=l12 lab=DIV_HOLDB}
C {lab_wire.sym} 1140 350 0 0 {name=l13 lab=DNB}
C {opin.sym} 1280 350 0 0 {name=p14 lab=DN}
C {gates/nand4.sym} 640 0 0 0 {name=XRESET size=logic}
C {gates/inv.sym} 1080 10 0 0 {name="tcleval(XDELAY\\\\[1:$sizes(delay_stages)\\\\])" size=logic}
C {bus_tap.sym} 760 10 0 1 {name=l15 lab=RSTB_FAST}
C {lab_wire.sym} 1030 10 0 0 {name=l16 lab="tcleval(RSTB_FAST,RSTB_CHAIN\\\\[1:[expr $sizes(delay_stages)-1]\\\\])"}
C {lab_wire.sym} 1290 10 0 0 {name=l17 lab="tcleval(RSTB_CHAIN\\\\[1:[expr $sizes(delay_stages)-1]\\\\],RSTB)"}
C {bus_tap.sym} 1300 10 0 0 {name=l18 lab=RSTB}
C {lab_pin.sym} 0 -410 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 0 -330 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 260 -400 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 260 -320 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -390 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -310 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -120 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 940 -390 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 940 -310 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1200 -390 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1200 -310 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 260 320 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 620 390 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 310 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 120 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 940 390 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 940 310 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1200 390 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1200 310 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 640 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 640 60 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1080 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 50 0 0 {name=l46 lab=VSS}
C {iopin.sym} -100 -600 0 1 {name=p47 lab=VDD}
C {iopin.sym} -100 -570 0 1 {name=p48 lab=VSS}
T {Phase-frequency detector} -120 -720 0 0 0.6 0.6 {}
T {A rising REF edge sets UP and a rising DIV edge sets DN. When both are set, XRESET pulls
RSTB_FAST low, and after the delay of XDELAY, RSTB clears both sides. XDELAY is delay_stages
inverters long (sizes file), which must be even so that RSTB has the polarity of RSTB_FAST.} -120 -680 0 0 0.3 0.3 {}
