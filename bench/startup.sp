* startup: enable rising to 90 % of the final tank amplitude
.param supply={vdd} ripple=0 vtune_v=0.7 code={band} en_init=0 en_at=20n
.include $ROOT/bench/harness.spice
Xdut vdd 0 vref vtune en band0 band1 clk dibcolpittsvco
Cload clk 0 50f

* TANK NOISE
* The tank's own thermal noise, 4kT/Rp with Rp near 200 ohm, is 9 pA/rtHz.
* Seeded samples every 10 ps span 50 GHz, so the rms current is 9p*sqrt(50G) = 2 uA.
Inoise xdut.xopen.tp xdut.xopen.tn dc 0 trrandom(2 10p 0 2u 0)

.control
set num_threads=1
save v(xdut.xopen.tp) v(xdut.xopen.tn) v(en) v(clk)
* The bench reads amplitudes and one crossing time, not a frequency, so the step is 8 ps. The
* tail is settled before en rises, so the tank's amplitude is flat long before 150 ns.
tran 8p 250n 0 8p
let tank = v(xdut.xopen.tp) - v(xdut.xopen.tn)

* FINAL AMPLITUDE, FLAT OVER THE LAST 100 NS
meas tran peak_a max tank from=150n to=200n
meas tran peak_b max tank from=200n to=250n
let flat_pct = 100 * abs(peak_b - peak_a) / peak_b
echo "flat_pct = $&flat_pct"
if flat_pct < 1
  let level = 0.9 * peak_b
  meas tran t90 when tank=$&level rise=1 td=20n
  meas tran t_en when v(en)=0.9 rise=1
  if t90 > t_en
    let t90_ns = (t90 - t_en) / 1e-9
    echo "t90_ns = $&t90_ns"
  end
end

* WAVEFORMS
* Only the datasheet's window, 15 to 55 ns, is written, because the whole run would take about 16 MB.
let cut-tstart = 15n
let cut-tstop = 55n
cutout
set wr_singlescale
set wr_vecnames
wrdata startup.txt tank v(clk)
.endc
.end
