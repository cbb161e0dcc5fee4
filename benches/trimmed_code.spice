* ============================================================================
* trimmed_code.spice    Code that the search delivers, from two DC sweeps
* ============================================================================
* The deck sets search_output to the ammeter of the output that the search
* reads, and carries RATIO, TW and VREFS as levels. The code found is left
* in the variable trimmed_code.

.control
* Coarse sweep
* Codes 0 to 240 in steps of 16 find the step that holds C*V/T, and every
* code of that step is then swept. While the DAC is monotonic, which the
* dac bench holds under mismatch, this gives the code of a sweep over all
* 256 codes in a seventh of the points.
dc vcode 0 240 16
let i_target = v(ratio)[0] * @c.xa.xrep.xcal.c1[capacitance] * v(vrefs)[0] / v(tw)[0]
let i_coarse = i({$search_output})
let j = 0
while j < 15
  if i_coarse[j+1] <= i_target
    let j = j + 1
  else
    break
  end
end
let first = 16 * j
let last = first + 17
if last > 255
  let last = 255
end

* Fine sweep
* The largest code whose current does not exceed C*V/T, or the code above
* it where that is nearer, as the search delivers it with the half element
* on. The sweep makes a plot of its own, so the target is read again.
dc vcode $&first $&last 1
let i_target = v(ratio)[0] * @c.xa.xrep.xcal.c1[capacitance] * v(vrefs)[0] / v(tw)[0]
let i_fine = i({$search_output})
let first = v(code)[0]
let k = 0
while first + k < 254
  if i_fine[k+1] <= i_target
    let k = k + 1
  else
    break
  end
end
if i_fine[k+1] - i_target < i_target - i_fine[k]
  let k = k + 1
end
let found = first + k
set trimmed_code = $&found
alter vcode dc = $trimmed_code
.endc
