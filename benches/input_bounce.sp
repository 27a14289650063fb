* input_bounce, false edges of adbank_in while its own IOVSS and IOVDD bounce

* levels and window shape
.param pad_low = 0.8
.param pad_high = 2.0
.param bounce = 0.4
.param near = 0.1
.param start = 2n
.param rise = 1n
.param fall = 2n

.csparam half_core = {vdd/2}
.csparam top_io = {vddio}
.csparam near_step = {near}

* core supply, quiet in every case
vcore vdd 0 dc {vdd}

* switching point, PAD swept on quiet supplies
vio iovdd 0 dc {vddio}
vsweep pad_sweep 0 dc 0
xsweep pad_sweep y_sweep iovdd 0 vdd 0 adbank_in

* static lift of IOVSS under a low PAD
vstatic iovss_static 0 dc 0
xstatic pad_low y_static iovdd iovss_static vdd 0 adbank_in

* window rails
* Each window moves one rail of the cell against the board's 0 V while the other stays put. The
* move is a triangle that reaches the 0.40 V quiet-spike budget 1 ns after it starts at 2 ns and
* returns to zero 2 ns later.
vlift iovss_lifted 0 pwl(0 0 {start} 0 {start + rise} {bounce} {start + rise + fall} 0)
vdrop iovdd_dropped 0 pwl(0 {vddio} {start} {vddio} {start + rise} {vddio - bounce} {start + rise + fall} {vddio})

* PAD levels from the board, at VIL and VIH of the input rows
* The near levels are set in the control section once the switching point is known.
vlow pad_low 0 dc {pad_low}
vhigh pad_high 0 dc {pad_high}
vnear_fall pad_near_fall 0 dc 0
vnear_rise pad_near_rise 0 dc 0

* falling window, IOVSS lifted
xlow_fall pad_low y_low_fall iovdd iovss_lifted vdd 0 adbank_in
xhigh_fall pad_high y_high_fall iovdd iovss_lifted vdd 0 adbank_in
xnear_fall pad_near_fall y_near_fall iovdd iovss_lifted vdd 0 adbank_in

* rising window, IOVDD pulled down
xlow_rise pad_low y_low_rise iovdd_dropped 0 vdd 0 adbank_in
xhigh_rise pad_high y_high_rise iovdd_dropped 0 vdd 0 adbank_in
xnear_rise pad_near_rise y_near_rise iovdd_dropped 0 vdd 0 adbank_in

.control
set num_threads=1

* find the switching point, where Y crosses VDD/2, sweeping up and down
dc vsweep 0 $&top_io 1m
meas dc switch_up find v(pad_sweep) when v(y_sweep)=half_core rise=1
set switch_rising = "$&switch_up"
dc vsweep $&top_io 0 -1m
meas dc switch_down find v(pad_sweep) when v(y_sweep)=half_core fall=1
let switch_v = ($switch_rising + switch_down) / 2
echo "switch_v = $&switch_v"
set switch_at = "$&switch_v"

* find the static IOVSS lift that turns a low PAD into a high Y
dc vstatic 0 $&top_io 1m
meas dc lift_limit_v find v(iovss_static) when v(y_static)=half_core rise=1
echo "lift_limit_v = $&lift_limit_v"

* hold PAD 0.1 V short of the switching point, on the side that each window pushes towards
* A lifted IOVSS lowers the level that the cell sees, so its PAD sits just above the switching point.
* A lower IOVDD lowers the switching point, so its PAD sits just below it.
let near_high = $switch_at + near_step
let near_low = $switch_at - near_step
alter @vnear_fall[dc] = near_high
alter @vnear_rise[dc] = near_low
echo "near_fall_pad_v = $&near_high"
echo "near_rise_pad_v = $&near_low"

* run both windows
tran 5p 15n 0 5p

* check that each Y starts at the level of its PAD
* A Y that starts at the wrong level would make any count meaningless, so the run is failed.
foreach case high_fall high_rise near_fall
  let start_level = v(y_$case)[0]
  if start_level < half_core
    echo "error: Y of case $case starts low"
  end
end
foreach case low_fall low_rise near_rise
  let start_level = v(y_$case)[0]
  if start_level > half_core
    echo "error: Y of case $case starts high"
  end
end

* count the crossings of VDD/2 on each Y
foreach case low_fall high_fall low_rise high_rise near_fall near_rise
  let above = v(y_$case) gt half_core
  let last = length(above) - 1
  let edges = floor(mean(abs(above[1,last] - above[0,last - 1])) * last + 0.5)
  let edges_$case = edges
  echo "edges_$case = $&edges"
end
let false_edges = edges_low_fall + edges_high_fall + edges_low_rise + edges_high_rise
let near_edges = edges_near_fall + edges_near_rise
echo "false_edges = $&false_edges"
echo "near_edges = $&near_edges"

* fail a window whose near case shows no edge
* Such a window cannot move the cell at all, so a false_edges count of zero would prove nothing.
if edges_near_fall < 1
  echo "error: no edge with PAD near the switching point in the falling window, the lift is too weak"
end
if edges_near_rise < 1
  echo "error: no edge with PAD near the switching point in the rising window, the drop is too weak"
end
.endc
.end
