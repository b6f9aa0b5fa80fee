v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascade7 -3 dB frequency, group delay, DC gain and section states} -520 -400 0 0 0.5 0.5 {}
C {cascade7.sym} 0 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 -40 0 0 {name=p2 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} -100 0 0 0 {name=p3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 40 0 0 {name=p4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 100 -20 2 1 {name=p5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 100 20 2 1 {name=p6 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -480 -220 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -250 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 -190 0 0 {name=l2 lab=GND}
C {devices/ammeter.sym} -340 -260 0 0 {name=VIT savecurrent=false}
C {devices/lab_pin.sym} -340 -290 0 0 {name=p8 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} -340 -230 0 0 {name=p9 sig_type=std_logic lab=ITREF}
C {devices/bsource.sym} -340 -150 0 0 {name=BIT VAR=I FUNC="10u*(temper+273.15)/300.15*\{tune\}" m=1}
C {devices/lab_pin.sym} -340 -180 0 0 {name=p10 sig_type=std_logic lab=ITREF}
C {devices/gnd.sym} -340 -120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 440 -220 0 0 {name=VOUT value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 440 -250 0 0 {name=p11 sig_type=std_logic lab=VO}
C {devices/gnd.sym} 440 -190 0 0 {name=l4 lab=GND}
C {devices/ammeter.sym} 260 -120 0 0 {name=VOP savecurrent=false}
C {devices/lab_pin.sym} 260 -150 0 0 {name=p12 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 260 -90 0 0 {name=p13 sig_type=std_logic lab=OUTP}
C {devices/ammeter.sym} 360 -120 0 0 {name=VON savecurrent=false}
C {devices/lab_pin.sym} 360 -150 0 0 {name=p14 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 360 -90 0 0 {name=p15 sig_type=std_logic lab=OUTN}
C {devices/isource.sym} -300 160 2 0 {name=IINP value="dc 0 ac 0.5"}
C {devices/lab_pin.sym} -300 130 0 0 {name=p16 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -300 190 0 0 {name=l5 lab=GND}
C {devices/isource.sym} -200 160 2 0 {name=IINN value="dc 0 ac 0.5 180"}
C {devices/lab_pin.sym} -200 130 0 0 {name=p17 sig_type=std_logic lab=INN}
C {devices/gnd.sym} -200 190 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} -520 280 0 0 {name=CONTROL only_toplevel=true value="
.param tune=1
.control
set num_threads=1
ac dec 400 100k 1g

* differential output per unit differential input
let h = i(vop) - i(von)
let mag = abs(h)
let phase = 180/pi*cph(h)
meas ac h0 find mag at=100k
meas ac phase0 find phase at=100k
let rel = mag/h0
meas ac f3db when rel=0.70710678 fall=1

* group delay against its value at 100 kHz, up to twice the -3 dB frequency
let delay = -deriv(cph(h))/(2*pi)
meas ac gd_dc find delay at=100k
let deviation = 100*abs(delay - gd_dc)/gd_dc
let edge = 2*f3db
meas ac gd_error max deviation from=100k to=$&edge

* differential states of the sections, for bench/cascade7_fit.py
let s_pole = v(xdut.pxp) - v(xdut.pxn)
let s_low = v(xdut.lx2p) - v(xdut.lx2n)
let s_middle = v(xdut.mx2p) - v(xdut.mx2n)
let s_high = v(xdut.hx2p) - v(xdut.hx2n)
wrdata cascade7_states.txt h s_pole s_low s_middle s_high

if abs(phase0) > 90
  echo Error: the output is inverted (phase $&phase0 degrees at 100 kHz)
else
  let fc_mhz = f3db/1e6
  let dc_gain_db = 20*log10(h0)
  let gd_dc_ns = gd_dc*1e9
  let gd_error_pct = gd_error
  print fc_mhz
  print gd_error_pct
  print dc_gain_db
  print gd_dc_ns
end
.endc
"}
