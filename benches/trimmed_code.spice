* ============================================================================
* trimmed_code.spice    Code that the search delivers, by bisection
* ============================================================================
* The deck sets search_output to the ammeter of the output that the search
* reads, and carries RATIO, TW and VREFS as levels. The code found is left
* in the variable trimmed_code. It must come before any analysis, so that
* its vectors sit in the const plot, which every later plot sees.

.control
* Bisection
* Operating points halve the range until code_low is the largest code whose
* current does not exceed C*V/T. While the DAC is monotonic, which the dac
* bench holds under mismatch, this is the code of a sweep over all 256
* codes, in nine operating points.
let code_low = -1
let code_high = 256
let code_mid = 0
let i_low = 0
let i_high = 0
let i_target = 0
let code_found = 0
let i_found = 0
let i_next = 0
while code_high - code_low > 1
  let const.code_mid = floor((code_low + code_high) / 2)
  alter vcode dc = $&code_mid
  op
  let const.i_target = v(ratio) * @c.xa.xrep.xcal.c1[capacitance] * v(vrefs) / v(tw)
  let i_mid = i({$search_output})
  if i_mid <= i_target
    let const.code_low = code_mid
    let const.i_low = i_mid
  else
    let const.code_high = code_mid
    let const.i_high = i_mid
  end
end

* Rounding
* The code above is taken where its current is nearer C*V/T, as the search
* delivers it with the half element on. At either end of the range the
* missing neighbour is solved once more. No vector here may share a node's
* name, such as code, because an operating point's plot holds every node.
let const.code_found = code_low
let const.i_found = i_low
let const.i_next = i_high
if code_low < 0
  let const.code_found = 0
  let const.i_found = i_high
  alter vcode dc = 1
  op
  let const.i_next = i({$search_output})
end
if code_low > 254
  let const.code_found = 254
  let const.i_next = i_low
  alter vcode dc = 254
  op
  let const.i_found = i({$search_output})
end
if i_next - i_target < i_target - i_found
  let const.code_found = code_found + 1
end
set trimmed_code = $&code_found
alter vcode dc = $trimmed_code
.endc
