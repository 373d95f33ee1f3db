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
tran 1u 2m 0 1u uic
let vbp = v(xdut.vbp)
let vbn = v(xdut.vbn)
let vcm = v(xdut.vcm)
let vbt = v(xdut.vbt)
let output_cm = (v(outp) + v(outn)) / 2
wrdata startup.dat vbp vbn vcm vbt output_cm

* At the first power-up the capacitors are empty and charge through the quads.
alter ccp ic = 0
alter ccn ic = 0
save inp inn
tran 50u 2 0 2m uic
let inp = v(inp)
let inn = v(inn)
wrdata coupling.dat inp inn
.endc
.end
