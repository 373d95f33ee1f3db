anolevel quad excess factors and noise gain at maximum and mid volume
vdd vdd 0 {vdd}
iref 0 ibias dc 1u
vvc vc 0 {vdd * (0.5 + 1 / 6)}
vpd pd 0 0
ve e 0 0

* BIAS AND GAIN CONTROL
xbias vdd 0 ibias pd inp inn vcm vmid vbp vbn pdb copy copy anolevel_bias
xgain vdd 0 vc vmid e ibias v1 v2 vbn vbt vbt pd pdb anolevel_gain_control

* QUAD TERMINALS HELD AT THE COMMON MODE
vinp inp 0 dc 0.45 ac 0
vinn inn 0 dc 0.45 ac 0
voutp outp 0 dc 0.45 ac 0
voutn outn 0 dc 0.45 ac 0
vsump xcore.sump 0 dc 0.45
vsumn xcore.sumn 0 dc 0.45
xcore vdd 0 inp inn outp outn v1 v2 vcm vbp vcmfb o1p o1n anolevel_core
vcmfb vcmfb 0 0.6

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let maximum = op1.supply * (0.5 + 1 / 6)
alter vvc dc = $&maximum
alter @vinp[acmag] = 1
ac lin 1 1k 1k
alter @vinp[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1k 1k
alter vvc dc = $&half
ac lin 1 1k 1k
alter @vinp[acmag] = 1
alter @voutp[acmag] = 0
ac lin 1 1k 1k

* ac1 and ac2 at maximum volume, ac4 and ac3 at mid volume
setplot const
let input_fixed = abs(real(vector(2)))
let input_cross = abs(real(vector(2)))
let feedback_fixed = abs(real(vector(2)))
let feedback_cross = abs(real(vector(2)))
let input_fixed[0] = abs(real(ac1.i(vsump)))
let input_cross[0] = abs(real(ac1.i(vsumn)))
let feedback_fixed[0] = abs(real(ac2.i(vsumn)))
let feedback_cross[0] = abs(real(ac2.i(vsump)))
let input_fixed[1] = abs(real(ac4.i(vsump)))
let input_cross[1] = abs(real(ac4.i(vsumn)))
let feedback_fixed[1] = abs(real(ac3.i(vsumn)))
let feedback_cross[1] = abs(real(ac3.i(vsump)))
let r1 = (input_fixed + input_cross) / (input_fixed - input_cross)
let r2 = (feedback_fixed + feedback_cross) / (feedback_fixed - feedback_cross)
let noise_gain = (input_fixed + input_cross + feedback_fixed + feedback_cross) / (input_fixed - input_cross)
let r1_max = r1[0]
let r2_max = r2[0]
let noise_gain_max = noise_gain[0]
let r1_mid = r1[1]
let r2_mid = r2[1]
let noise_gain_mid = noise_gain[1]
print r1_max r2_max noise_gain_max r1_mid r2_mid noise_gain_mid
.endc
.end
