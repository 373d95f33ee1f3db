anolevel start-up: VDD ramped from zero in 100 us with PD low
.param volume=0 knee=0.25

* SUPPLY AND REFERENCES
* The operating point takes the DC values, the transients start from zero on the ramps.
* IBIAS is the always-on reference, so it flows from the start.
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
iref 0 ibias dc 1u
vvc vc 0 dc {vdd * (0.5 + volume / 6)} pwl(0 0 100u {vdd * (0.5 + volume / 6)})
vvth vth 0 dc {0.45 + knee} pwl(0 0 100u {0.45 + knee})
vpd pd 0 0

* MICROPHONE
vsig sig 0 dc 0
esp mp 0 sig 0 0.5
esn mn 0 sig 0 -0.5
rsp mp cp 1k
rsn mn cn 1k
ccp cp inp 1u
ccn cn inn 1u

* LOADS
clp outp 0 5p
cln outn 0 5p

.include $ROOT/cells/anolevel_preamp.spice
xdut vdd 0 inp inn outp outn vc vth ibias pd anolevel_preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* An output further than 0.15 V from VCM means a latched or oscillating amplifier. The run
* then stops, and the post takes its figures from what ran.
let watch_high = v(xdut.vcm) + 0.15
let watch_low = v(xdut.vcm) - 0.15
let vbp = v(xdut.vbp)
let vbn = v(xdut.vbn)
let vcm = v(xdut.vcm)
let vbt = v(xdut.vbt)
let output_cm = (v(outp) + v(outn)) / 2
let inp = v(inp)
let inn = v(inn)
echo "vbp vbn vcm vbt output_cm inp inn" > final.txt
echo "$&vbp $&vbn $&vcm $&vbt $&output_cm $&inp $&inn" >> final.txt

* The chip powers up with the coupling capacitors holding their operating charge.
* Every on-chip node starts from zero.
let charge_p = -v(inp)
let charge_n = -v(inn)
alter ccp ic = $&charge_p
alter ccn ic = $&charge_n
save vdd outp outn xdut.vbp xdut.vbn xdut.vcm xdut.vbt
* The watch starts once the start-up row's 1 ms is over.
stop when time > 1e-3 when v(outp) > $&watch_high
stop when time > 1e-3 when v(outp) < $&watch_low
stop when time > 1e-3 when v(outn) > $&watch_high
stop when time > 1e-3 when v(outn) < $&watch_low
* Trapezoidal integration rang on the ramp and took 27 Newton iterations a step at tt (ten minutes),
* while gear integration gives the same entry times in under a minute.
option method=gear
tran 1u 2m 0 1u uic
let reached = time[length(time) - 1]
echo "2e-3 $&reached" > startup_end.txt
let vbp = v(xdut.vbp)
let vbn = v(xdut.vbn)
let vcm = v(xdut.vcm)
let vbt = v(xdut.vbt)
let output_cm = (v(outp) + v(outn)) / 2
wrdata startup.dat vbp vbn vcm vbt output_cm

* At the first power-up the capacitors are empty and charge through the quads.
* The inputs enter their 1 % band near 0.2 s at the CI corners and by 0.34 s at the slowest
* crossing, and the post asks 0.1 s inside the band, so 0.6 s of record holds every case.
delete all
option method=trap
alter ccp ic = 0
alter ccn ic = 0
save inp inn outp outn
let high = op1.watch_high
let low = op1.watch_low
stop when time > 2e-3 when v(outp) > $&high
stop when time > 2e-3 when v(outp) < $&low
stop when time > 2e-3 when v(outn) > $&high
stop when time > 2e-3 when v(outn) < $&low
tran 50u 0.6 0 2m uic
let reached = time[length(time) - 1]
echo "0.6 $&reached" > coupling_end.txt
let inp = v(inp)
let inn = v(inn)
wrdata coupling.dat inp inn
.endc
.end
