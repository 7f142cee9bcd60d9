v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {anslim.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -100 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -120 -80 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -120 -20 0 0 {name=p3 lab=iref}
C {lab_pin.sym} -120 0 0 0 {name=p4 lab=en}
C {lab_pin.sym} -120 20 0 0 {name=p5 lab=en}
C {lab_pin.sym} -120 40 0 0 {name=p6 lab=en}
C {lab_pin.sym} -120 60 0 0 {name=p7 lab=squelch}
C {lab_pin.sym} 120 -100 0 1 {name=p8 lab=outp}
C {lab_pin.sym} 120 -80 0 1 {name=p9 lab=outn}
C {lab_pin.sym} 0 -140 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 0 140 0 0 {name=p11 lab=0}
C {res.sym} -300 -100 0 0 {name=rsourcep value=50 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=p12 lab=emfp}
C {lab_pin.sym} -300 -70 0 0 {name=p13 lab=inp}
C {res.sym} -380 -100 0 0 {name=rsourcen value=50 m=1}
C {lab_pin.sym} -380 -130 0 0 {name=p14 lab=emfn}
C {lab_pin.sym} -380 -70 0 0 {name=p15 lab=inn}
C {capa.sym} 260 -100 0 0 {name=cloadp value=150f m=1}
C {lab_pin.sym} 260 -130 0 0 {name=p16 lab=outp}
C {lab_pin.sym} 260 -70 0 0 {name=p17 lab=0}
C {capa.sym} 340 -100 0 0 {name=cloadn value=150f m=1}
C {lab_pin.sym} 340 -130 0 0 {name=p18 lab=outn}
C {lab_pin.sym} 340 -70 0 0 {name=p19 lab=0}
C {code_shown.sym} -400 200 0 0 {name=stimulus only_toplevel=true value="
.include ../../benches/eye_stimulus.inc
"}
