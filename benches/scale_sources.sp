Corlex scale: span, alpha and K against a one-sigma threshold shift of each device
.option method=gear reltol=1e-4
.include $ROOT/benches/include/scale_circuit.spice

.control
set num_threads=1
save i(vout) i(vmeter_wlr) i(vmeter_deint) i(vmeter_in) v(vin) v(vref) v(vrst) v(vcal) v(tk)

* DEVICES
* Each entry is shifted alone by its own one-sigma threshold mismatch, the kit's coefficient over
* the square root of its gate area: 3.9 mV um (lv NMOS), 2.2 mV um (lv PMOS), 7 mV um (hv NMOS).
set wlr_nmos = ( m1 m22 m2 m23 m3 m24 m4 m5 m6 m7 m25 m26 m8 m9 m10 m27 m17 m18 m19 m30 m20 m21 m31 m32 )
set wlr_pmos = ( m11 m12 m13 m14 m15 m16 m28 m29 )
set bias_nmos = ( mn1 mn2 )
set bias_pmos = ( mp1 mp2 mp3 mp4 )
set slope_nmos = ( ms0 ms1 ms2 mb0 mb1 mg1 mp1 mc1 mf0 mf1 )
set slope_pmos = ( mb2 mb3 mb4 md0 md1 md2 md3 mx0 )
set slope_hv = ( mg0 mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpu7 mcu0 mcu1 mcu2 mcu3 mcu4 mcu5 mcu6 mcu7 mt0 )
set devices = ( none )
set coefs = ( 0 )
foreach name $wlr_nmos
  set devices = ( $devices n.xdut.x{$name}.nsg13_lv_nmos )
  set coefs = ( $coefs 3.9m )
end
foreach name $wlr_pmos
  set devices = ( $devices n.xdut.x{$name}.nsg13_lv_pmos )
  set coefs = ( $coefs 2.2m )
end
foreach name $bias_nmos
  set devices = ( $devices n.xbias.x{$name}.nsg13_lv_nmos )
  set coefs = ( $coefs 3.9m )
end
foreach name $bias_pmos
  set devices = ( $devices n.xbias.x{$name}.nsg13_lv_pmos )
  set coefs = ( $coefs 2.2m )
end
foreach name $slope_nmos
  set devices = ( $devices n.xintegrator.x{$name}.nsg13_lv_nmos )
  set coefs = ( $coefs 3.9m )
end
foreach name $slope_pmos
  set devices = ( $devices n.xintegrator.x{$name}.nsg13_lv_pmos )
  set coefs = ( $coefs 2.2m )
end
foreach name $slope_hv
  set devices = ( $devices n.xintegrator.x{$name}.nsg13_hv_nmos )
  set coefs = ( $coefs 7m )
end

* LEVELS AND SOURCE SETTINGS
op
let value = v(vrst)
set vr0 = $&value
let value = 8.617333e-5*v(tk)
set phit = $&value
let value = v(vcal)
set rcal = $&value
alter vout dc = $vr0
alter vnaz dc = $vr0
op
let value = 63n - (v(vref) - $rcal)/1e9
alter iref dc = $&value
alter iin dc = $&value
op
let value = 63n - (v(vref) - $rcal)/1e9
set iset_63n = $&value
alter iref dc = $iset_63n
let value = 63n - (v(vin) - $rcal)/1e9
set iin_63n = $&value
alter iin dc = $iin_63n
op
let value = v(vin) - v(vref)
set vd_null = $&value
alter iin dc = 2n
op
let value = 2n - (v(vin) - $rcal)/1e9
alter iin dc = $&value
op
let value = 2n - (v(vin) - $rcal)/1e9
set iin_2n = $&value
alter iin dc = 2u
op
let value = 2u - (v(vin) - $rcal)/1e9
alter iin dc = $&value
op
let value = 2u - (v(vin) - $rcal)/1e9
set iin_2u = $&value

* ONE PASS A DEVICE
set index = 0
foreach device $devices
  let value = $index + 1
  set index = $&value
  set shift = 0
  if $index > 1
    let area = @{$device}[w]*@{$device}[l]*1e12
    let value = $coefs[$index]/sqrt(area)
    set shift = $&value
    alter @{$device}[delvto] = $shift
  end

  alter iin dc = $iin_63n
  alter vd dc = $vd_null
  set vr = $vr0
  alter vnaz dc = $vr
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
  let value = i(vmeter_wlr)
  set ib = $&value
  let value = i(vmeter_deint)
  set id = $&value
  let value = $vd_null + 1m
  alter vd dc = $&value
  op
  let value = -i(vout)
  set iout_up = $&value
  let value = $vd_null - 1m
  alter vd dc = $&value
  op
  let value = ($iout_up + i(vout))/2m
  set gm = $&value
  alter vd dc = 0
  alter iin dc = $iin_2n
  op
  let value = -i(vout)
  set iout_2n = $&value
  alter iin dc = $iin_2u
  op
  let value = -i(vout)
  set iout_2u = $&value

  let span = 128*($iout_2u - $iout_2n)/$id
  let alpha = $id/$ib
  let k_vl = $ib/$gm/$phit
  if $index = 1
    let value = span
    set span0 = $&value
    let value = alpha
    set alpha0 = $&value
    let value = k_vl
    set k0 = $&value
    echo "nominal span $span0 alpha $alpha0 k_vl $k0"
  else
    let dspan = span - $span0
    let dalpha = 100*(alpha/$alpha0 - 1)
    let dk = 100*(k_vl/$k0 - 1)
    let sigma_mv = $shift*1e3
    echo "source $device sigma_mv $&sigma_mv span_codes $&dspan alpha_pct $&dalpha k_pct $&dk"
    alter @{$device}[delvto] = 0
  end
end
.endc
.end
