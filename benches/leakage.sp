anolevel leakage on ENV with the followers, bleed and discharge switch off
vdd vdd 0 {vdd}
vbp vbp 0 {vdd}
vbn vbn 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vmid vmid 0 {vdd / 2}
vcm vcm 0 0.45
vth vth 0 0.25
voutp outp 0 0
voutn outn 0 0
xpeak vdd 0 outp outn vth vmid e vcm pd pdb vbp vbn knee knee anolevel_peak_detector
venv xpeak.env 0 0.45

.control
set num_threads=1
op
let env_leak_pa = -i(venv) * 1e12
print env_leak_pa
.endc
.end
