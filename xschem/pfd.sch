v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gates/inv.sym} 0 -280 0 0 {name=XIN_REF size=logic}
C {ipin.sym} -40 -280 0 0 {name=p1 lab=REF}
C {lab_pin.sym} 40 -280 0 1 {name=l2 lab=REFB}
C {lab_pin.sym} 0 -320 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 -240 0 0 {name=l4 lab=VSS}
C {gates/nand2.sym} 300 -280 0 0 {name=XEDGE_REF size=logic}
C {lab_pin.sym} 240 -290 0 0 {name=l5 lab=REFB}
C {lab_pin.sym} 240 -270 0 0 {name=l6 lab=UPB}
C {lab_pin.sym} 360 -280 0 1 {name=l7 lab=REF_EDGE}
C {lab_pin.sym} 300 -320 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 300 -240 0 0 {name=l9 lab=VSS}
C {gates/nand2.sym} 600 -360 0 0 {name=XLATCH_REF size=logic}
C {lab_pin.sym} 540 -370 0 0 {name=l10 lab=REF_EDGE}
C {lab_pin.sym} 540 -350 0 0 {name=l11 lab=REF_HOLDB}
C {lab_pin.sym} 660 -360 0 1 {name=l12 lab=REF_HOLD}
C {lab_pin.sym} 600 -400 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 -320 0 0 {name=l14 lab=VSS}
C {gates/nand2.sym} 600 -200 0 0 {name=XCLEAR_REF size=logic}
C {lab_pin.sym} 540 -210 0 0 {name=l15 lab=REF_HOLD}
C {lab_pin.sym} 540 -190 0 0 {name=l16 lab=RSTB}
C {lab_pin.sym} 660 -200 0 1 {name=l17 lab=REF_HOLDB}
C {lab_pin.sym} 600 -240 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 600 -160 0 0 {name=l19 lab=VSS}
C {gates/nand3.sym} 900 -280 0 0 {name=XUPB size=logic}
C {lab_pin.sym} 840 -300 0 0 {name=l20 lab=REF_EDGE}
C {lab_pin.sym} 840 -280 0 0 {name=l21 lab=REF_HOLD}
C {lab_pin.sym} 840 -260 0 0 {name=l22 lab=RSTB}
C {lab_pin.sym} 960 -280 0 1 {name=l23 lab=UPB}
C {lab_pin.sym} 900 -320 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 900 -240 0 0 {name=l25 lab=VSS}
C {gates/inv.sym} 1200 -280 0 0 {name=XUP size=logic}
C {lab_pin.sym} 1160 -280 0 0 {name=l26 lab=UPB}
C {opin.sym} 1240 -280 0 0 {name=p27 lab=UP}
C {lab_pin.sym} 1200 -320 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1200 -240 0 0 {name=l29 lab=VSS}
C {gates/inv.sym} 0 280 0 0 {name=XIN_DIV size=logic}
C {ipin.sym} -40 280 0 0 {name=p30 lab=DIV}
C {lab_pin.sym} 40 280 0 1 {name=l31 lab=DIVB}
C {lab_pin.sym} 0 240 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 0 320 0 0 {name=l33 lab=VSS}
C {gates/nand2.sym} 300 280 0 0 {name=XEDGE_DIV size=logic}
C {lab_pin.sym} 240 270 0 0 {name=l34 lab=DIVB}
C {lab_pin.sym} 240 290 0 0 {name=l35 lab=DNB}
C {lab_pin.sym} 360 280 0 1 {name=l36 lab=DIV_EDGE}
C {lab_pin.sym} 300 240 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 300 320 0 0 {name=l38 lab=VSS}
C {gates/nand2.sym} 600 360 0 0 {name=XLATCH_DIV size=logic}
C {lab_pin.sym} 540 350 0 0 {name=l39 lab=DIV_EDGE}
C {lab_pin.sym} 540 370 0 0 {name=l40 lab=DIV_HOLDB}
C {lab_pin.sym} 660 360 0 1 {name=l41 lab=DIV_HOLD}
C {lab_pin.sym} 600 320 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 600 400 0 0 {name=l43 lab=VSS}
C {gates/nand2.sym} 600 200 0 0 {name=XCLEAR_DIV size=logic}
C {lab_pin.sym} 540 190 0 0 {name=l44 lab=DIV_HOLD}
C {lab_pin.sym} 540 210 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 660 200 0 1 {name=l46 lab=DIV_HOLDB}
C {lab_pin.sym} 600 160 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 600 240 0 0 {name=l48 lab=VSS}
C {gates/nand3.sym} 900 280 0 0 {name=XDNB size=logic}
C {lab_pin.sym} 840 260 0 0 {name=l49 lab=DIV_EDGE}
C {lab_pin.sym} 840 280 0 0 {name=l50 lab=DIV_HOLD}
C {lab_pin.sym} 840 300 0 0 {name=l51 lab=RSTB}
C {lab_pin.sym} 960 280 0 1 {name=l52 lab=DNB}
C {lab_pin.sym} 900 240 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 900 320 0 0 {name=l54 lab=VSS}
C {gates/inv.sym} 1200 280 0 0 {name=XDN size=logic}
C {lab_pin.sym} 1160 280 0 0 {name=l55 lab=DNB}
C {opin.sym} 1240 280 0 0 {name=p56 lab=DN}
C {lab_pin.sym} 1200 240 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1200 320 0 0 {name=l58 lab=VSS}
C {gates/nand4.sym} 300 0 0 0 {name=XRESET size=logic}
C {lab_pin.sym} 240 -30 0 0 {name=l59 lab=REF_EDGE}
C {lab_pin.sym} 240 -10 0 0 {name=l60 lab=REF_HOLD}
C {lab_pin.sym} 240 10 0 0 {name=l61 lab=DIV_HOLD}
C {lab_pin.sym} 240 30 0 0 {name=l62 lab=DIV_EDGE}
C {lab_pin.sym} 370 0 0 1 {name=l63 lab=RSTB_FAST}
C {lab_pin.sym} 300 -60 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 300 60 0 0 {name=l65 lab=VSS}
C {gates/inv.sym} 1000 0 0 0 {name="tcleval(XDELAY\\\\[1:$sizes(delay_stages)\\\\])" size=logic}
C {lab_pin.sym} 960 0 0 0 {name=l66 lab="tcleval(RSTB_FAST,RSTB_CHAIN\\\\[1:[expr $sizes(delay_stages)-1]\\\\])"}
C {lab_pin.sym} 1040 0 0 1 {name=l67 lab="tcleval(RSTB_CHAIN\\\\[1:[expr $sizes(delay_stages)-1]\\\\],RSTB)"}
C {lab_pin.sym} 1000 -40 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1000 40 0 0 {name=l69 lab=VSS}
C {iopin.sym} -200 -520 0 1 {name=p70 lab=VDD}
C {iopin.sym} -200 -490 0 1 {name=p71 lab=VSS}
T {Phase-frequency detector} -200 -620 0 0 0.6 0.6 {}
T {A rising REF edge sets UP and a rising DIV edge sets DN. When both are set,
XRESET pulls RSTB_FAST low, and after the delay of XDELAY, RSTB clears both sides.} -200 -580 0 0 0.3 0.3 {}
T {XDELAY is $sizes(delay_stages) inverters long, an even number,
so RSTB has the polarity of RSTB_FAST.} 860 60 0 0 0.25 0.25 {}
