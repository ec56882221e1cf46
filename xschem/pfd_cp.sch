v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p170 lab=REF}
C {ipin.sym} -600 -280 0 0 {name=p171 lab=DIV}
C {ipin.sym} -600 -260 0 0 {name=p172 lab=SIGN}
C {iopin.sym} -600 -240 0 0 {name=p173 lab=IREF}
C {iopin.sym} -600 -220 0 0 {name=p174 lab=CPOUT}
C {iopin.sym} -600 -200 0 0 {name=p175 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p176 lab=VSS}
C {pfd.sym} -300 0 0 0 {name=XPFD}
C {lab_pin.sym} -400 -20 0 0 {name=l177 lab=REF}
C {lab_pin.sym} -400 20 0 0 {name=l178 lab=DIV}
C {lab_pin.sym} -200 -20 0 1 {name=l179 lab=UPI}
C {lab_pin.sym} -200 20 0 1 {name=l180 lab=DNI}
C {lab_pin.sym} -300 -80 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} -300 80 0 0 {name=l182 lab=VSS}
C {signmux.sym} 0 0 0 0 {name=XMUX}
C {lab_pin.sym} -100 -40 0 0 {name=l183 lab=UPI}
C {lab_pin.sym} -100 0 0 0 {name=l184 lab=DNI}
C {lab_pin.sym} -100 40 0 0 {name=l185 lab=SIGN}
C {lab_pin.sym} 100 -60 0 1 {name=l186 lab=UP}
C {lab_pin.sym} 100 -20 0 1 {name=l187 lab=UPB}
C {lab_pin.sym} 100 20 0 1 {name=l188 lab=DN}
C {lab_pin.sym} 100 60 0 1 {name=l189 lab=DNB}
C {lab_pin.sym} 0 -120 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l191 lab=VSS}
C {bias.sym} 0 400 0 0 {name=XBIAS}
C {lab_pin.sym} -100 340 0 0 {name=l192 lab=IREF}
C {lab_pin.sym} 100 340 0 1 {name=l193 lab=PBIAS}
C {lab_pin.sym} 100 380 0 1 {name=l194 lab=CASCN}
C {lab_pin.sym} 100 420 0 1 {name=l195 lab=CASCP}
C {lab_pin.sym} -40 300 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} -40 500 0 0 {name=l197 lab=VSS}
C {pump.sym} 400 0 0 0 {name=XPUMP}
C {lab_pin.sym} 300 -150 0 0 {name=l198 lab=UP}
C {lab_pin.sym} 300 -110 0 0 {name=l199 lab=UPB}
C {lab_pin.sym} 300 -70 0 0 {name=l200 lab=DN}
C {lab_pin.sym} 300 -30 0 0 {name=l201 lab=DNB}
C {lab_pin.sym} 500 -150 0 1 {name=l202 lab=CPOUT}
C {lab_pin.sym} 300 10 0 0 {name=l203 lab=IREF}
C {lab_pin.sym} 300 50 0 0 {name=l204 lab=PBIAS}
C {lab_pin.sym} 300 90 0 0 {name=l205 lab=CASCN}
C {lab_pin.sym} 300 130 0 0 {name=l206 lab=CASCP}
C {lab_pin.sym} 360 -190 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 360 190 0 0 {name=l208 lab=VSS}
