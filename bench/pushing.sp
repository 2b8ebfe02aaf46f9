* pushing: frequency at vdd 1.62 V, the corner's own supply and 1.98 V, vtune 0.7 V
.param supply_low={1.62 + 0} supply_corner={vdd} supply_high={1.98 + 0} level=0
.param supply={level == 0 ? supply_low : (level == 1 ? supply_corner : supply_high)}
.param ripple=0 vtune_v=0.7 code={band} en_init={supply} en_at=1
.param ic_pa=1.2 ic_na=1.2 ic_pb=1.3 ic_nb=1.3 ic_ba=1.2 ic_bb=1.3
.csparam corner_supply={vdd}
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f
* a 0.1 pC kick starts the tank without disturbing the DC state that the AC couplings settle from
Ikick xdut.xopen.tn xdut.xopen.tp pulse(0 1m 10p 10p 10p 100p 1)

* SETTLED GATE CHARGE
* The swing pulls each varactor gate's mean about 6 mV off its bias at vtune 0.7 V, which its 2 Mohm
* returns only over microseconds, and that moves f by 2.5 to 4 MHz. Each supply therefore gets a
* first run from the operating point, and the measured runs start with every gate's charge moved
* by its mean's error there.
.ic v(xdut.xopen.vbpa)={ic_pa} v(xdut.xopen.vbna)={ic_na} v(xdut.xopen.vbpb)={ic_pb} v(xdut.xopen.vbnb)={ic_nb}
+ v(xdut.xopen.xtank.vba)={ic_ba} v(xdut.xopen.xtank.vbb)={ic_bb}

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(xdut.xopen.vbpa) v(xdut.xopen.vbna) v(xdut.xopen.vbpb) v(xdut.xopen.vbnb)
let f = vector(6)
let op = vector(4)
let ic = vector(4)
let mean = vector(4)
let found = 0
let settled = 0


* RUNS
* A corner at either end of the supply range has its own supply among the two ends, so it is not
* run twice. The 1 ps pass, which shows that the step does not move f, is run at the typical supply.
set levels = ( 0 2 )
if corner_supply > 1.621 and corner_supply < 1.979
  set levels = ( 0 1 2 )
end
set passes = ( 0 1 )
if corner_supply = 1.8
  set passes = ( 0 1 2 )
end
foreach level $levels
  alterparam level = $level
  reset

* OPERATING POINT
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

* FIRST RUN, THEN THE 2 PS AND 1 PS RUNS FROM THE SETTLED CHARGE
  foreach pass $passes
    let ic_pa = const.ic[0]
    let ic_na = const.ic[1]
    let ic_pb = const.ic[2]
    let ic_nb = const.ic[3]
    alterparam ic_pa = $&ic_pa
    alterparam ic_na = $&ic_na
    alterparam ic_pb = $&ic_pb
    alterparam ic_nb = $&ic_nb
    reset
    if $pass < 2
      tran 2p 40n 0 2p
    else
      tran 1p 40n 0 1p
    end
    let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)
    let t0 = -1
    let t20 = -1
    meas tran t0 when tank=0 rise=1 td=30n
    meas tran t20 when tank=0 rise=21 td=30n
    if t20 > t0
      meas tran m_pa avg v(xdut.xopen.vbpa) from=$&t0 to=$&t20
      meas tran m_na avg v(xdut.xopen.vbna) from=$&t0 to=$&t20
      meas tran m_pb avg v(xdut.xopen.vbpb) from=$&t0 to=$&t20
      meas tran m_nb avg v(xdut.xopen.vbnb) from=$&t0 to=$&t20
      let const.mean[0] = m_pa
      let const.mean[1] = m_na
      let const.mean[2] = m_pb
      let const.mean[3] = m_nb
      if $pass = 0
        let const.ic = const.ic + const.op - const.mean
      else
        let run = $level + 3 * ($pass - 1)
        let const.f[run] = 20 / (t20 - t0)
        let const.found = const.found + 1
        let error_mv = 1000 * vecmax(abs(const.mean - const.op))
        if error_mv > const.settled
          let const.settled = error_mv
        end
      end
    end
    destroy all
  end
end

* MOVEMENT OVER THE SUPPLY RANGE, LARGEST MINUS SMALLEST
let expected = 2
if corner_supply > 1.621 and corner_supply < 1.979
  let expected = 3
else
  if corner_supply < 1.7
    let f[1] = f[0]
  else
    let f[1] = f[2]
  end
end
if corner_supply = 1.8
  let expected = 2 * expected
end
if found = expected
  let f_low_ghz = f[0] / 1e9
  let f_corner_ghz = f[1] / 1e9
  let f_high_ghz = f[2] / 1e9
  let df_mhz = (vecmax(f[0,2]) - vecmin(f[0,2])) / 1e6
  echo "f_low_ghz = $&f_low_ghz"
  echo "f_corner_ghz = $&f_corner_ghz"
  echo "f_high_ghz = $&f_high_ghz"
  echo "df_mhz = $&df_mhz"
  echo "gate_error_mv = $&settled"
  if corner_supply = 1.8
    let df_half_mhz = (vecmax(f[3,5]) - vecmin(f[3,5])) / 1e6
    let step_error_mhz = df_half_mhz - df_mhz
    echo "df_half_mhz = $&df_half_mhz"
    echo "step_error_mhz = $&step_error_mhz"
  end
end
.endc
.end
