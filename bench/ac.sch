v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log_lowpass pole frequency, Q and DC gain} -520 -400 0 0 0.5 0.5 {}
C {log_lowpass.sym} 0 0 0 0 {name=XDUT}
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
C {devices/bsource.sym} -340 -150 0 0 {name=BIT VAR=I FUNC="8.6u*(temper+273.15)/300.15*\{tune\}" m=1}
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
ac dec 200 100k 1g

* differential output per unit differential input
let h = i(vop) - i(von)
let mag = abs(h)
let phase = 180/pi*cph(h)
meas ac h0 find mag at=100k
meas ac phase0 find phase at=100k
meas ac fc when phase=-90
meas ac hfc find mag when phase=-90
let rel = mag/h0
meas ac f3db when rel=0.70710678 fall=1

* An inverted output has the right magnitude, so its phase is checked too.
if abs(phase0) > 90
  echo Error: the output is inverted (phase $&phase0 degrees at 100 kHz)
else
  let fc_mhz = fc/1e6
  let q = hfc/h0
  let dc_gain_db = 20*log10(h0)
  let f3db_mhz = f3db/1e6
  print fc_mhz
  print q
  print dc_gain_db
  print f3db_mhz
end
.endc
"}
