anolevel input-referred offset, DC-coupled input, three volume settings
vdd vdd 0 {vdd}
iref 0 ibias dc 1u
vvc vc 0 {vdd / 2}
vvth vth 0 0.7
vpd pd 0 0

* DC-COUPLED SOURCE
vcm mid 0 0.45
vdiff sig 0 dc 0
esp mp mid sig 0 0.5
esn mn mid sig 0 -0.5
rsp mp inp 1k
rsn mn inn 1k
clp outp 0 5p
cln outn 0 5p

.include $ROOT/cells/anolevel_preamp.spice
xdut vdd 0 inp inn outp outn vc vth ibias pd anolevel_preamp

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let volumes = vector(3) - 1
let index = 0
while index < 3
  let level = half * (1 + volumes[index] / 3)
  alter vvc dc = $&level
  dc vdiff -1m 1m 1m
  let output = v(outp) - v(outn)
  let slope = (output[2] - output[0]) / 2m
  let offset_mv = 1e3 * output[1] / slope
  if index = 0
    echo "vos_min_mv = $&offset_mv"
  end
  if index = 1
    echo "vos_mv = $&offset_mv"
  end
  if index = 2
    echo "vos_max_mv = $&offset_mv"
  end
  let index = index + 1
end
.endc
.end
