* tap tree testbench

.include ../circuits/tap_tree.sp
.include sg13g2_stdcell.spice
.include benches/tree_taps.inc

.control
set num_threads=1

* Selection check. A code fails if mux_out misses the selected tap's level in
* any phase, or if the sweep stopped before the code.
echo "selection check, 64 codes"
dc vstep 0 255 1
let vs = v(vdd)[0]
let high = 0.9*vs
let low = 0.1*vs
let out = v(mux_out)
let points = length(out)
let errors = 0
let code = 0
while code < 64
  let failed = 0
  let index = 4*code
  if index + 3 < points
    let level = out[index]
    if level < high
      let failed = 1
    end
    let level = out[index + 1]
    if level > low
      let failed = 1
    end
    let level = out[index + 2]
    if level > low
      let failed = 1
    end
    let level = out[index + 3]
    if level < high
      let failed = 1
    end
  else
    let failed = 1
  end
  if failed > 0
    echo "code $&code fails"
  end
  let errors = errors + failed
  let code = code + 1
end
echo "errors = $&errors"

rusage time
.endc

.end
