anolevel gain at 1 kHz and 8 kHz across the volume range
.param volume=0 knee=0.25
vsig sig 0 dc 0 ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let volumes = (vector(13) - 6) / 6
let index = 0
echo "volume gain_db" > sweep.txt
while index < 13
  let volume = volumes[index]
  let level = half * (1 + volume / 3)
  alter vvc dc = $&level
  ac lin 1 1k 1k
  let gain = db(v(outp) - v(outn))
  echo "$&volume $&gain" >> sweep.txt
  let index = index + 1
end

* 8 kHz at the last, maximum, setting
ac lin 1 8k 8k
let gain = db(v(outp) - v(outn))
echo "$&gain" > high.txt
.endc
.end
