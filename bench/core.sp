* core: small-signal negative conductance of the core at the carrier over the loss of the tank it drives
.param supply={vdd} vtune_v=0.7 code={band}
.include $ROOT/netlist/vco_ind.spice
.include $ROOT/netlist/vco_tank.spice
.include $ROOT/netlist/vco_out.spice
.include $ROOT/netlist/vco_tail.spice

* THE CORE AND THE TANK IT DRIVES
Xcore tp tn sp sn vbpa vbna vbpb vbnb vtune 0 vco_core
Xtank tp tn vbpa vbna vbpb vbnb vref vreg band0 band1 vdd 0 vco_tank
Xout vdd 0 tp tn en clk vco_out
Xindp tp 0 vco_ind
Xindn tn 0 vco_ind
Cload clk 0 50f

* BENCH BIAS
* The tail is the vco_tail schematic on a stiff vreg, so each corner sees the current that its own
* reference delivers there.
Xtail vdd 0 vreg en spt snt vco_tail
Vsp spt sp 0
Vsn snt sn 0
Vsupply vdd_src 0 {supply}
Rsupply vdd_src vdd 0.2
Vreg vreg_src 0 1.4
Rreg vreg_src vreg 0.2
Vref vref_src 0 1.2
Rref vref_src vref 1k
Cref vref 0 10p
Vtune vtune_src 0 {vtune_v}
Rtune vtune_src vtune 1k
Ven en_src 0 {supply}
Ren en_src en 100
Vband0 band0_src 0 {supply * (code - 2 * floor(code / 2))}
Rband0 band0_src band0 100
Vband1 band1_src 0 {supply * floor(code / 2)}
Rband1 band1_src band1 100

* ADMITTANCE PROBE
Iac tn tp dc 0 ac 1

* TRANSCONDUCTANCE MEASUREMENT BY THE CORE'S PORTS
* Capacitors of 1 F, kept at 1 aF in the admittance runs, hold sp, sn and one tank at AC ground
* while the other tank is driven. They carry no DC, so the operating point is the same in
* every run, and at 1 MHz the pair's own capacitances pass nothing against its gm.
Cgndsp sp 0 1e-18
Cgndsn sn 0 1e-18
Cgndtp tp gtp 1e-18
Vgndtp gtp 0 0
Cgndtn tn gtn 1e-18
Vgndtn gtn 0 0
Cdrivep tp dtp 1e-18
Vdrivep dtp 0 dc 0 ac 0
Cdriven tn dtn 1e-18
Vdriven dtn 0 dc 0 ac 0

* TRANSCONDUCTANCE NULLING
* Each copy carries gm times its device's v(s,g) from drain to source, which cancels the device's
* gm current in .ac. The control is high-passed at 0.16 Hz, so the copies pass no DC current.
Esgp sgp 0 sp tn 1
Chpp sgp sgpac 1
Rhpp sgpac 0 1
Gnullp tp sp sgpac 0 0
Esgn sgn 0 sn tp 1
Chpn sgn sgnac 1
Rhpn sgnac 0 1
Gnulln tn sn sgnac 0 0

.control
set num_threads=1
let margins = vector(3)
let index = 0
let gmp = 0
let gmn = 0
let carrier = 0
let loss = 0
let itail = 0

foreach vtune 0.2 0.7 1.2
  alterparam vtune_v = $vtune
  reset
  if $vtune = 0.2
    set vt = vt02
  end
  if $vtune = 0.7
    set vt = vt07
  end
  if $vtune = 1.2
    set vt = vt12
  end
  op
  let const.itail = (i(vsp) + i(vsn)) / 2

* GM OF EACH DEVICE, DRIVING ITS GATE WITH ITS DRAIN AND SOURCE AT AC GROUND
  alter iac acmag = 0
  alter cgndsp c = 1
  alter cgndsn c = 1
  alter cgndtp c = 1
  alter cdriven c = 1
  alter vdriven acmag = 1
  ac lin 1 1meg 1meg
  let const.gmp = abs(real(i(vgndtp)))
  alter cgndtp c = 1e-18
  alter cdriven c = 1e-18
  alter vdriven acmag = 0
  alter cgndtn c = 1
  alter cdrivep c = 1
  alter vdrivep acmag = 1
  ac lin 1 1meg 1meg
  let const.gmn = abs(real(i(vgndtn)))
  alter cgndtn c = 1e-18
  alter cdrivep c = 1e-18
  alter vdrivep acmag = 0
  alter cgndsp c = 1e-18
  alter cgndsn c = 1e-18
  alter iac acmag = 1

* TANK ADMITTANCE WITH AND WITHOUT THE PAIR'S GM
  let gain_p = const.gmp
  let gain_n = const.gmn
  alter gnullp gain = $&gain_p
  alter gnulln gain = $&gain_n
  ac lin 801 1.6g 3.4g
  let y_passive = 1 / v(tp, tn)
  let b_passive = imag(y_passive)
  let g_passive = real(y_passive)
  meas ac f_carrier when b_passive=0 cross=1
  meas ac g_loss find g_passive at=$&f_carrier
  let const.carrier = f_carrier
  let const.loss = g_loss
  alter gnullp gain = 0
  alter gnulln gain = 0
  ac lin 801 1.6g 3.4g
  let g_all = real(1 / v(tp, tn))
  let f_carrier = const.carrier
  let g_loss = const.loss
  meas ac g_total find g_all at=$&f_carrier

* AT THE TANK'S RESONANCE
  let g_neg = g_loss - g_total
  let margin = g_neg / g_loss
  let const.margins[const.index] = margin
  let const.index = const.index + 1
  let f_ghz = f_carrier / 1e9
  let gneg_ms = g_neg * 1e3
  let gloss_ms = g_loss * 1e3
  let gm_ms = (const.gmp + const.gmn) / 2 * 1e3
  echo "f_ghz_$vt = $&f_ghz"
  echo "gm_ms_$vt = $&gm_ms"
  echo "gneg_ms_$vt = $&gneg_ms"
  echo "gloss_ms_$vt = $&gloss_ms"
  echo "gneg_margin_$vt = $&margin"
  let itail_ma = const.itail * 1e3
  echo "i_tail_ma_$vt = $&itail_ma"
  destroy all
end

if index = 3
  let worst = vecmin(margins)
  echo "gneg_margin = $&worst"
end
.endc
.end
