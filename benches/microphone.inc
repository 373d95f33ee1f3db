* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iref 0 ibias dc 1u
vvc vc 0 {vdd * (0.5 + volume / 6)}
vvth vth 0 {knee}

* MICROPHONE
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
