* ============================================================================
* trim_search.inc  DC trim search at the present photocurrent, control lines
* ============================================================================
* Included in a deck's control section once $vsup holds the supply; leaves
* the code in $code, applied to Vd0 to Vd4, and OUT at that code in trimmed.

* SAR search on DC operating points, MSB first; state is kept in
* variables because each op opens a new plot and loses the vectors
set code = 0
set bit = 16
while $bit > 0.5
  let trial = $code + $bit
  set trial = "$&trial"
  let rest = $trial
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let x4 = b4*$vsup
  let x3 = b3*$vsup
  let x2 = b2*$vsup
  let x1 = b1*$vsup
  let x0 = b0*$vsup
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  op
  if v(out) < 0.9
    set code = $trial
  end
  let half = $bit/2
  set bit = "$&half"
end

* apply the code found
let rest = $code
let b4 = floor(rest/16)
let rest = rest - 16*b4
let b3 = floor(rest/8)
let rest = rest - 8*b3
let b2 = floor(rest/4)
let rest = rest - 4*b2
let b1 = floor(rest/2)
let b0 = rest - 2*b1
let x4 = b4*$vsup
let x3 = b3*$vsup
let x2 = b2*$vsup
let x1 = b1*$vsup
let x0 = b0*$vsup
alter vd4 dc = $&x4
alter vd3 dc = $&x3
alter vd2 dc = $&x2
alter vd1 dc = $&x1
alter vd0 dc = $&x0
op
let trimmed = v(out)
echo "code = $code"
