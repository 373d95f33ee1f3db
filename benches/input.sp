anolevel input impedance and high-pass corner through the microphone coupling
.param volume=0 knee=0.25
vsig sig 0 dc 0 ac 1
vpd pd 0 0
.include $ROOT/benches/microphone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let volumes = vector(3) - 1
let index = 0
while index < 3
  let level = half * (1 + volumes[index] / 3)
  alter vvc dc = $&level
  ac dec 40 1 2k
  let gain = mag(v(outp) - v(outn))
  let impedance = mag(v(inp)) / mag((v(mp) - v(cp)) / 1k)
  if index = 0
    wrdata input_minimum.dat gain impedance
  end
  if index = 1
    wrdata input_mid.dat gain impedance
  end
  if index = 2
    wrdata input_maximum.dat gain impedance
  end
  let index = index + 1
end
.endc
.end
