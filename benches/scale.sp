Corlex scale: WLR difference current against I_D, operating points only
.option method=gear reltol=1e-4
.include $ROOT/benches/include/scale_circuit.spice

.control
set num_threads=1
save i(vout) i(vmeter_wlr) i(vmeter_deint) i(vmeter_in) v(vin) v(vref) v(vrst) v(vcal) v(tk)

* LEVELS OF THE FIRST OPERATING POINT
op
let value = v(vrst)
set vr = $&value
let value = 8.617333e-5*v(tk)
set phit = $&value
let value = v(vcal)
set rcal = $&value
alter vout dc = $vr
alter vnaz dc = $vr

* BOTH DIODES AT 63 NA
* Two passes take the shunt's share out of each source.
op
let value = 63n - (v(vref) - $rcal)/1e9
set iset = $&value
alter iref dc = $iset
alter iin dc = $iset
op
let value = 63n - (v(vref) - $rcal)/1e9
set iset = $&value
alter iref dc = $iset
let value = 63n - (v(vin) - $rcal)/1e9
set iset = $&value
alter iin dc = $iset
op

* AUTO-ZERO
* inp is put on vref, and Newton steps on naz null the output current at the vrst level, which
* is the level that C_AZ holds. In auto-zero the output sits at the naz level instead, up to
* 110 mV lower at fast_hot, and the output conductance's share of that (about 14 pA) moves every
* level alike and leaves the span. The steps stop at 1 pA, about the solver's own current
* tolerance, and a null above 2 pA after eight steps voids the run through an undefined vector,
* since every figure below depends on it.
let value = v(vin) - v(vref)
set vd_null = $&value
alter vd dc = $vd_null
set pass = 0
while $pass < 8
  op
  let value = -i(vout)
  set inull = $&value
  if abs($inull) < 1e-12
    break
  end
  let value = $vr + 1m
  alter vnaz dc = $&value
  op
  let value = (-i(vout) - $inull)/1m
  set gnull = $&value
  let value = $vr - $inull/$gnull
  set vr = $&value
  alter vnaz dc = $vr
  let value = $pass + 1
  set pass = $&value
end
op
let value = -i(vout)
set inull = $&value
if abs($inull) > 2e-12
  echo "the null did not converge: $inull A"
  let void = null_not_converged
end
set iout_null = $inull
let value = i(vmeter_wlr)
set ib = $&value
let value = i(vmeter_deint)
set id = $&value

* INCREMENTAL GM AT THE NULL
let value = $vd_null + 1m
alter vd dc = $&value
op
let value = -i(vout)
set iout_up = $&value
let value = $vd_null - 1m
alter vd dc = $&value
op
let value = -i(vout)
set iout_down = $&value
let value = ($iout_up - $iout_down)/2m
set gm = $&value

* INPUT LEVELS
* inp on vin, each source set from the settled level of its own node.
alter vd dc = 0
foreach level 2n 2u
  alter iin dc = $level
  op
  let value = $level - (v(vin) - $rcal)/1e9
  alter iin dc = $&value
  op
  let value = $level - (v(vin) - $rcal)/1e9
  alter iin dc = $&value
  op
  let value = i(vmeter_in)
  set idiode_$level = $&value
  let value = -i(vout)
  set iout_$level = $&value
end

* FIGURES
* code = 128 (1 + I_wlr / I_D) with the offset stored, so the span is 128 times the difference
* current between the two ends over I_D.
let ib_na = $ib*1e9
let id_na = $id*1e9
let alpha = $id/$ib
let k_vl = $ib/$gm/$phit
let null_pa = $iout_null*1e12
let idiode_2n_na = $idiode_2n*1e9
let idiode_2u_na = $idiode_2u*1e9
let idiff_na = ($iout_2u - $iout_2n)*1e9
let code_2n = 128*(1 + $iout_2n/$id)
let code_2u = 128*(1 + $iout_2u/$id)
let span_codes = 128*($iout_2u - $iout_2n)/$id
echo "ib_na = $&ib_na"
echo "id_na = $&id_na"
echo "alpha = $&alpha"
echo "k_vl = $&k_vl"
echo "null_pa = $&null_pa"
echo "idiode_2n_na = $&idiode_2n_na"
echo "idiode_2u_na = $&idiode_2u_na"
echo "idiff_na = $&idiff_na"
echo "code_2n = $&code_2n"
echo "code_2u = $&code_2u"
echo "span_codes = $&span_codes"
.endc

.end
