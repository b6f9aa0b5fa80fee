v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log_lowpass distortion at fc/3} -520 -400 0 0 0.5 0.5 {}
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
C {devices/isource.sym} -300 160 2 0 {name=IINP value="dc 0 ac 0.5 sin(0 1n 1meg)"}
C {devices/lab_pin.sym} -300 130 0 0 {name=p16 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -300 190 0 0 {name=l5 lab=GND}
C {devices/isource.sym} -200 160 2 0 {name=IINN value="dc 0 ac 0.5 180 sin(0 -1n 1meg)"}
C {devices/lab_pin.sym} -200 130 0 0 {name=p17 sig_type=std_logic lab=INN}
C {devices/gnd.sym} -200 190 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} -520 280 0 0 {name=CONTROL only_toplevel=true value="
.param tune=1
.control
set num_threads=1
op
let amplitude = 0.5*i(vit)
set amplitude = $&amplitude
set negative = -$&amplitude
set swing_floor = $&amplitude

* fc at this corner
ac dec 200 100k 1g
let phase = 180/pi*cph(i(vop) - i(von))
meas ac fc when phase=-90

* 400 ns of settling, then exactly eight periods at fc/3. The sources take the frequency as
* printed, so the window is timed from that rounded value, and the saved wave starts two steps
* early, since the transient writes nothing at its start time.
let frequency = fc/3
set frequency = $&frequency
let frequency = $frequency
let period = 1/frequency
let step = period/128
let settle = 400n
let stop = settle + 8*period
let start = settle - 2*step
alter @iinp[sin] = [ 0 $amplitude $frequency ]
alter @iinn[sin] = [ 0 $negative $frequency ]
tran $&step $&stop $&start $&step

let d = i(vop) - i(von)
meas tran swing pp d
fourier $frequency d
if swing < $swing_floor
  echo Error: the output swing is too small for a THD figure
else
  let thd_dbc = 20*log10(thd11/100)
  print thd_dbc
end

* waveform for bench/thd_fft.py, with the fundamental in the last column
let fundamental = d*0 + $frequency
wrdata thd_wave.txt d fundamental
.endc
"}
