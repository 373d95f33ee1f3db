anolevel loop gains at minimum volume, every bias loop, and the OTA's open-loop gain at both ends of the volume range
.param volume=-1 knee=0.25
vdd vdd 0 {vdd}
iref 0 ibias dc 1u
vvc vc 0 {vdd * (0.5 + volume / 6)}
vvth vth 0 {knee}
vpd pd 0 0

* MICROPHONE
vsig sig 0 dc 0 ac 0
esp mp 0 sig 0 0.5
esn mn 0 sig 0 -0.5
rsp mp cp 1k
rsn mn cn 1k
ccp cp inp 1u
ccn cn inn 1u

* AMPLIFIER, OPENED AT O1P/O1N, INTEGRAL, KNEE_GATE AND THE BIAS LOOPS
xbias vdd 0 ibias pd inp inn vcm vmid vbp vbn pdb copy_drive copy_gate anolevel_bias
xcore vdd 0 inp inn outp outn v1 v2 vcm vbp vcmfb o1p o1n anolevel_core
xout vdd 0 o1p_stage o1n_stage outp outn vcm vbp vcmfb o1p o1n integral int_gate anolevel_output_stage
xgain vdd 0 vc vmid e ibias v1 v2 vbn tail_drive vbt pd pdb anolevel_gain_control
xpeak vdd 0 outp outn vth vmid e vcm pd pdb vbp vbn knee_drive knee_gate anolevel_peak_detector
clp outp 0 5p
cln outn 0 5p

* INJECTION
vinjp o1p_stage o1p dc 0 ac 0
vinjn o1n_stage o1n dc 0 ac 0
iinjp 0 o1p_stage dc 0 ac 0
iinjn 0 o1n_stage dc 0 ac 0
vinjk knee_gate knee_drive dc 0 ac 0
iinjk 0 knee_gate dc 0 ac 0

* The common-mode loop opens a second time, between the integrator's output and the gates of the
* steer and the release followers.
vinji int_gate integral dc 0 ac 0
iinji 0 int_gate dc 0 ac 0

* BIAS LOOP INJECTION
* The overdrive loop opens between its amplifier and the tail gates, the copy loop
* between the shift follower and the PMOS copy gates.
vinjt vbt tail_drive dc 0 ac 0
iinjt 0 vbt dc 0 ac 0
vinjc copy_gate copy_drive dc 0 ac 0
iinjc 0 copy_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* differential
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac dec 20 10 100meg
let tv = -(v(o1p) - v(o1n)) / (v(o1p_stage) - v(o1n_stage))
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata dm_voltage.dat tv_re tv_im
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 10 100meg
let current = (i(vinjn) - i(vinjp)) / 2
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata dm_current.dat ti_re ti_im

* common mode
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 20 10 100meg
let tv = -(v(o1p) + v(o1n)) / (v(o1p_stage) + v(o1n_stage))
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata cm_voltage.dat tv_re tv_im
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 10 100meg
let current = -(i(vinjp) + i(vinjn)) / 2
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata cm_current.dat ti_re ti_im
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinji[acmag] = 1
ac dec 20 1 100meg
let tv = -v(integral) / v(int_gate)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata integral_voltage.dat tv_re tv_im
alter @vinji[acmag] = 0
alter @iinji[acmag] = 1
ac dec 20 1 100meg
let current = -i(vinji)
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata integral_current.dat ti_re ti_im

* overdrive loop
alter @iinji[acmag] = 0
alter @vinjt[acmag] = 1
ac dec 20 1 100meg
let tv = -v(tail_drive) / v(vbt)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata overdrive_voltage.dat tv_re tv_im
alter @vinjt[acmag] = 0
alter @iinjt[acmag] = 1
ac dec 20 1 100meg
let current = -i(vinjt)
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata overdrive_current.dat ti_re ti_im

* copy loop
alter @iinjt[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 1 100meg
let tv = -v(copy_drive) / v(copy_gate)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata copy_voltage.dat tv_re tv_im
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1 100meg
let current = -i(vinjc)
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata copy_current.dat ti_re ti_im

* knee reference
alter @iinjc[acmag] = 0
alter @vinjk[acmag] = 1
ac dec 20 10 100meg
let tv = -v(knee_drive) / v(knee_gate)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata knee_voltage.dat tv_re tv_im
alter @vinjk[acmag] = 0
alter @iinjk[acmag] = 1
ac dec 20 10 100meg
let current = -i(vinjk)
let ti = -current / (current + 1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata knee_current.dat ti_re ti_im

* OTA open-loop gain under the quads' load, at minimum and maximum volume
alter @iinjk[acmag] = 0
alter @vsig[acmag] = 1
ac dec 20 10 100meg
let ota = (v(outp) - v(outn)) / (v(xcore.sump) - v(xcore.sumn))
let ota_re = real(ota)
let ota_im = imag(ota)
wrdata ota_min.dat ota_re ota_im
alterparam volume=1
reset
alter @vsig[acmag] = 1
ac dec 20 10 100meg
let ota = (v(outp) - v(outn)) / (v(xcore.sump) - v(xcore.sumn))
let ota_re = real(ota)
let ota_im = imag(ota)
wrdata ota_max.dat ota_re ota_im
alterparam volume=-1
reset

.endc
.end
