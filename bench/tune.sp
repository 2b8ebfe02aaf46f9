* tune: every band at vtune 0.2 and 1.2 V, judged on the corner's band
.param supply={vdd} ripple=0 vtune_v=0.2 code=0 en_init={vdd} en_at=1
.csparam corner_band={band}
.csparam corner_supply={vdd}
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn)
let f_lo = vector(4)
let f_hi = vector(4)
let margin = vector(4)
let found = 0

* EIGHT FREQUENCIES, 2 ps steps
foreach code 0 1 2 3
  foreach v 0.2 1.2
    alterparam code = $code
    alterparam vtune_v = $v
    reset
    tran 2p 36n 0 2p
    let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
    meas tran t0 when tank=0 rise=1 td=22n
    meas tran t20 when tank=0 rise=21 td=22n
    if t20 > t0
      let f = 20 / (t20 - t0) / 1e9
      if $v = 0.2
        let const.f_lo[$code] = f
        echo "f_lo_code$code = $&f"
      else
        let const.f_hi[$code] = f
        echo "f_hi_code$code = $&f"
      end
      let const.found = const.found + 1
    end
    destroy all
  end
end

* THE CORNER'S BAND, AND THE BAND WITH THE WIDEST MARGIN FOR REFERENCE
if found = 8
  let margin = 2.30 - f_lo
  let upper = f_hi - 2.50
  let best = 0
  let best_margin = -1
  foreach code 0 1 2 3
    if upper[$code] < margin[$code]
      let margin[$code] = upper[$code]
    end
    if margin[$code] > best_margin
      let best_margin = margin[$code]
      let best = $code
    end
  end
  let band = corner_band
  let lo = f_lo[band]
  let hi = f_hi[band]
  let band_margin = margin[band]
  echo "widest_band = $&best"
  echo "band = $&band"
  echo "margin_ghz = $&band_margin"
  echo "f_lo_ghz = $&lo"
  echo "f_hi_ghz = $&hi"

* ROOM AT THE TOP OF THE BAND
* tank capacitance that could still be added before the band's top falls to 2.50 GHz, through 1.6 nH
  if hi > 0
    let inductance = 1.6e-9
    let room_ff = 1e15 * (1 / ((2 * pi * 2.5e9)^2 * inductance) - 1 / ((2 * pi * hi * 1e9)^2 * inductance))
    echo "room_ff = $&room_ff"
  end

* HALF-STEP RERUN OF THE CORNER'S BAND AT 1.2 V, at the typical supply only
  if corner_supply = 1.8
    alterparam code = $&band
    alterparam vtune_v = 1.2
    reset
    tran 1p 36n 0 1p
    let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
    meas tran h0 when tank=0 rise=1 td=22n
    meas tran h20 when tank=0 rise=21 td=22n
    if h20 > h0
      let f_half = 20 / (h20 - h0) / 1e9
      let df_half_mhz = 1000 * (f_half - const.hi)
      echo "f_hi_half_ghz = $&f_half"
      echo "df_half_mhz = $&df_half_mhz"
    end
  end
end
.endc
.end
