* settle: frequency with the varactor gates at their operating point and at their settled charge
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init={vdd} en_at=1
.param ic_pa=1.2 ic_na=1.2 ic_pb=1.3 ic_nb=1.3 ic_ba=1.2 ic_bb=1.3
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

* GATE CHARGE
* The gates float on 2 Mohm with about 4 pF, so within a run they keep the charge that they start with.
.ic v(xdut.xopen.vbpa)={ic_pa} v(xdut.xopen.vbna)={ic_na} v(xdut.xopen.vbpb)={ic_pb} v(xdut.xopen.vbnb)={ic_nb}
+ v(xdut.xopen.xtank.vba)={ic_ba} v(xdut.xopen.xtank.vbb)={ic_bb}

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(xdut.xopen.vbpa) v(xdut.xopen.vbna) v(xdut.xopen.vbpb) v(xdut.xopen.vbnb)
let gates = 4
let op = vector(gates)
let ic = vector(gates)
let mean = vector(gates)
let f_start = 0
let offset_mv = 0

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

* OPERATING POINT, THE SETTLED MEAN OF EACH GATE
  op
  let const.op[0] = v(xdut.xopen.vbpa)
  let const.op[1] = v(xdut.xopen.vbna)
  let const.op[2] = v(xdut.xopen.vbpb)
  let const.op[3] = v(xdut.xopen.vbnb)
  let op_ba = v(xdut.xopen.xtank.vba)
  let op_bb = v(xdut.xopen.xtank.vbb)
  alterparam ic_ba = $&op_ba
  alterparam ic_bb = $&op_bb
  setplot const
  let ic = op

* START FROM THE OPERATING POINT, THEN MOVE EACH GATE'S CHARGE BY ITS MEAN'S ERROR
  foreach pass 0 1 2
    let ic_pa = const.ic[0]
    let ic_na = const.ic[1]
    let ic_pb = const.ic[2]
    let ic_nb = const.ic[3]
    alterparam ic_pa = $&ic_pa
    alterparam ic_na = $&ic_na
    alterparam ic_pb = $&ic_pb
    alterparam ic_nb = $&ic_nb
    reset
    tran 2p 36n 0 2p
    let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
    let t0 = -1
    let t20 = -1
    meas tran t0 when tank=0 rise=1 td=22n
    meas tran t20 when tank=0 rise=21 td=22n
    if t20 <= t0
      echo "settle: no 20 cycles at vtune $vtune, pass $pass"
      quit 1
    end
    meas tran m_pa avg v(xdut.xopen.vbpa) from=$&t0 to=$&t20
    meas tran m_na avg v(xdut.xopen.vbna) from=$&t0 to=$&t20
    meas tran m_pb avg v(xdut.xopen.vbpb) from=$&t0 to=$&t20
    meas tran m_nb avg v(xdut.xopen.vbnb) from=$&t0 to=$&t20
    let const.mean[0] = m_pa
    let const.mean[1] = m_na
    let const.mean[2] = m_pb
    let const.mean[3] = m_nb
    let f = 20 / (t20 - t0) / 1e9
    let worst_mv = 1000 * vecmax(abs(const.mean - const.op))
    if $pass = 0
      let const.f_start = f
      let const.offset_mv = worst_mv
    end
    let const.ic = const.ic + const.op - const.mean
  end
  let df_mhz = 1000 * (f - const.f_start)
  let start = const.f_start
  let offset = const.offset_mv
  echo "f_start_ghz_$vt = $&start"
  echo "f_settled_ghz_$vt = $&f"
  echo "df_mhz_$vt = $&df_mhz"
  echo "gate_offset_mv_$vt = $&offset"
  echo "gate_error_mv_$vt = $&worst_mv"
  setplot const
end
.endc
.end
