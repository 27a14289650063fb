* the kit's darea diode near -3 n kT/q, where ngspice switches from its forward to its reverse equation
* Written here as the stand-in evidence for signoff's logic of adbank_in at ss. The deck sweeps the reverse
* bias of a diode of the clamp's area (2 um by 8 um) from 70 mV to 110 mV in 0.1 mV steps, with no series
* resistance, and prints the greatest ratio of two neighbouring currents (step) and the bias where it is
* (step_mv). A smooth model gives a step of 1.01 at most on this grid.

d1 0 k darea area=16
vk k 0 dc 0

.control
set num_threads=1
altermod darea rs=0
dc vk 0.070 0.110 0.0001
let i = -i(vk)
let n = length(i)
let ratio = i[1,n-1] / i[0,n-2]
let step = vecmax(ratio)
let bias = v(k)
let at = 0
let k = 0
while k < n - 1
  if ratio[k] = step
    let at = bias[k + 1] * 1000
  end
  let k = k + 1
end
echo "step = $&step"
echo "step_mv = $&at"
quit
.endc
.end
