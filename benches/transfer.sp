Corlex transfer: seven log-spaced inputs from 2 nA to 2 uA in rising order
.include $ROOT/benches/include/top_harness.spice

* INPUT TARGET IN NA
* Four settling conversions at 2 nA, then one conversion at each input. Each change lands
* 0.25 us after a window falls.
vtarget target 0 pwl(0 2 450.5u 2 450.6u 6.325 550.5u 6.325 550.6u 20 650.5u 20 650.6u 63.25
+ 750.5u 63.25 750.6u 200 850.5u 200 850.6u 632.5 950.5u 632.5 950.6u 2000)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddd) v(window) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 100n 1115u

let half = vecmax(v(vddd)) / 2
let codes = vector(7)
let index = 0
foreach edge 5 6 7 8 9 10 11
  meas tran start when v(window) = $&half rise = $edge
  let sample = start + 90u
  let value = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code$bit) at = $&sample
    if level gt half
      let value = value + 2^$bit
    end
  end
  let codes[index] = value
  let index = index + 1
end

* END-POINT INL
* The inputs are equally spaced in ln(Iin), so the line through the end points is linear in the index.
let steps = vector(7)
let line = codes[0] + (codes[6] - codes[0]) * steps / 6
let inl = codes - line
let inl_lsb = vecmax(abs(inl))
let span_codes = codes[6] - codes[0]
let code_2n = codes[0]
let code_6n3 = codes[1]
let code_20n = codes[2]
let code_63n = codes[3]
let code_200n = codes[4]
let code_632n = codes[5]
let code_2u = codes[6]
echo "code_2n = $&code_2n"
echo "code_6n3 = $&code_6n3"
echo "code_20n = $&code_20n"
echo "code_63n = $&code_63n"
echo "code_200n = $&code_200n"
echo "code_632n = $&code_632n"
echo "code_2u = $&code_2u"
echo "span_codes = $&span_codes"
echo "inl_lsb = $&inl_lsb"
.endc
.end
