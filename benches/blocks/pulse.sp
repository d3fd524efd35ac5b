* LargeSpanPulser pulse former and output buffers
.include $ROOT/spice/lsp_pulse.spice

.param slot=125n
.param start=100n
.param edge=0.2n
.param release=2u

* minimum inverter pair, the source impedance of each ring signal
.subckt bench_drive IN OUT VDD VSS
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP1 MID IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 OUT MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends bench_drive

* separate supply for the cells under test
vdut vdd_dut 0 {vdd}
vdrive vdd_drive 0 {vdd}

* ring timing, with R_k 0.84 slot after A_k and A_(k+1) 0.16 slot after R_k
va0 sa0 0 pulse(0 {vdd} {start} {edge} {edge} {4*slot-edge} {8*slot})
va1 sa1 0 pulse(0 {vdd} {start+slot} {edge} {edge} {4*slot-edge} {8*slot})
va2 sa2 0 pulse(0 {vdd} {start+2*slot} {edge} {edge} {4*slot-edge} {8*slot})
va3 sa3 0 pulse(0 {vdd} {start+3*slot} {edge} {edge} {4*slot-edge} {8*slot})
vr0 sr0 0 pulse(0 {vdd} {start+0.84*slot} {edge} {edge} {4*slot-edge} {8*slot})
vr1 sr1 0 pulse(0 {vdd} {start+1.84*slot} {edge} {edge} {4*slot-edge} {8*slot})
vr2 sr2 0 pulse(0 {vdd} {start+2.84*slot} {edge} {edge} {4*slot-edge} {8*slot})
vr3 sr3 0 pulse(0 {vdd} {start+3.84*slot} {edge} {edge} {4*slot-edge} {8*slot})
vok sok 0 pwl(0 0 {release} 0 {release+edge} {vdd})

xda0 sa0 a0 vdd_drive 0 bench_drive
xda1 sa1 a1 vdd_drive 0 bench_drive
xda2 sa2 a2 vdd_drive 0 bench_drive
xda3 sa3 a3 vdd_drive 0 bench_drive
xdr0 sr0 r0 vdd_drive 0 bench_drive
xdr1 sr1 r1 vdd_drive 0 bench_drive
xdr2 sr2 r2 vdd_drive 0 bench_drive
xdr3 sr3 r3 vdd_drive 0 bench_drive
xdok sok bias_ok vdd_drive 0 bench_drive

* device under test
xpulse a0 a1 a2 a3 r0 r1 r2 r3 bias_ok p0 p1 p2 p3 c vdd_dut 0 lsp_pulse
xoutbuf p0 p1 p2 p3 c ph0 ph1 ph2 ph3 clk vdd_dut 0 lsp_outbuf

* pin loads, kit wire loads that follow the corner
xload0 ph0 0 cparasitic C=10f
xload1 ph1 0 cparasitic C=10f
xload2 ph2 0 cparasitic C=10f
xload3 ph3 0 cparasitic C=10f
xloadc clk 0 cparasitic C=10f

.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(r0) v(r1) v(r2) v(r3) v(bias_ok) v(vdd_dut)
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk) i(vdut)

* a failed meas keeps the value its name held, so every time is preset to -1 s and every
* figure is printed only when all the times of its run are present and in order
foreach rate 1 5
  if $rate = 5
    alterparam slot=25n
    reset
  end
  setplot const

  * the default truncation tolerance leaves output edges 15% long, and reset clears the option
  option trtol=1
  let slot = 125n / $rate
  let period = 8 * slot
  let periods = ceil(2.5u / period)
  let stop = (periods + 1) * period + 200n
  tran 1n $&stop

  let vdd = v(vdd_dut)[0]
  let half = vdd / 2
  let low = 0.1 * vdd
  let high = 0.9 * vdd
  let samples = length(time)
  let later = time[1, samples - 1]
  let broken = 0

  * measured period, one whole period at least 0.5 us after release
  let first_edge = -1
  meas tran first_edge when v(a0)=$&half rise=1
  let broken = broken + (first_edge lt 0)
  let window_start = first_edge + periods * period - 0.08 * slot
  let window_end = window_start + period
  let in_window = (later ge window_start) * (later le window_end)

  * start and end delays, pulse widths
  let skew = 0
  let width_error = 0
  foreach k 0 1 2 3
    foreach name a_rise a_fall r_rise r_fall first_start first_end second_start second_end
      let $name = -1
    end
    meas tran a_rise when v(a$k)=$&half rise=1 from=$&window_start
    meas tran a_fall when v(a$k)=$&half fall=1 from=$&window_start
    meas tran r_rise when v(r$k)=$&half rise=1 from=$&window_start
    meas tran r_fall when v(r$k)=$&half fall=1 from=$&window_start
    meas tran first_start when v(ph$k)=$&half rise=1 from=$&window_start
    meas tran first_end when v(ph$k)=$&half fall=1 from=$&window_start
    meas tran second_start when v(ph$k)=$&half rise=2 from=$&window_start
    meas tran second_end when v(ph$k)=$&half fall=2 from=$&window_start
    let ordered = (window_start lt a_rise) * (a_rise lt first_start) * (first_start lt r_rise) * (r_rise lt first_end)
    let ordered = ordered * (first_end lt a_fall) * (a_fall lt second_start) * (second_start lt r_fall)
    let ordered = ordered * (r_fall lt second_end) * (second_end lt window_end)
    let broken = broken + 1 - ordered
    let first_skew = abs((first_start - a_rise) - (first_end - r_rise))
    let second_skew = abs((second_start - a_fall) - (second_end - r_fall))
    let skew = max(skew, max(first_skew, second_skew))
    let first_width = first_end - first_start
    let second_width = second_end - second_start
    let width_error = max(width_error, 100 * abs(first_width - second_width) / first_width)
  end

  if $rate = 5
    if broken = 0
      let skew_5m_ns = skew * 1e9
      let width_err_5m_pct = width_error
      print skew_5m_ns width_err_5m_pct
    end
  else

    * pulses while blanked, and pulse count in the measured period
    let released = -1
    meas tran released when v(bias_ok)=$&half rise=1
    let broken = broken + (released lt 0)
    let blanked = later lt released
    let blank_errors = 0
    let count_errors = 0
    foreach k 0 1 2 3
      let rising = (v(ph$k)[1, samples - 1] gt half) * (v(ph$k)[0, samples - 2] le half)
      let blank_errors = blank_errors + nint(mean(rising * blanked) * (samples - 1))
      let count_errors = count_errors + abs(nint(mean(rising * in_window) * (samples - 1)) - 2)
    end
    let rising = (v(clk)[1, samples - 1] gt half) * (v(clk)[0, samples - 2] le half)
    let blank_errors = blank_errors + nint(mean(rising * blanked) * (samples - 1))
    let count_errors = count_errors + abs(nint(mean(rising * in_window) * (samples - 1)) - 1)

    * supply energy over the measured period, loads included
    let charge = 1
    meas tran charge integ i(vdut) from=$&window_start to=$&window_end
    let broken = broken + (charge ge 0)
    let energy_pj = -charge * vdd * 1e12

    * worst 10-90% output edge
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time trig v(clk) val=$&low rise=1 td=$&window_start targ v(clk) val=$&high rise=1 td=$&window_start
    meas tran fall_time trig v(clk) val=$&high fall=1 td=$&window_start targ v(clk) val=$&low fall=1 td=$&window_start
    let broken = broken + (rise_time le 0) + (fall_time le 0)
    let slowest = max(rise_time, fall_time)
    foreach k 0 1 2 3
      foreach number 1 2
        let rise_time = -1
        let fall_time = -1
        meas tran rise_time trig v(ph$k) val=$&low rise=$number td=$&window_start targ v(ph$k) val=$&high rise=$number td=$&window_start
        meas tran fall_time trig v(ph$k) val=$&high fall=$number td=$&window_start targ v(ph$k) val=$&low fall=$number td=$&window_start
        let broken = broken + (rise_time le 0) + (fall_time le 0)
        let slowest = max(slowest, max(rise_time, fall_time))
      end
    end
    let tr_ns = slowest * 1e9

    if broken = 0
      let skew_ns = skew * 1e9
      let width_err_pct = width_error
      print skew_ns width_err_pct blank_errors count_errors energy_pj tr_ns
    end
  end
  if broken > 0
    echo "pulse: $&broken measurements missing or out of order at $rate MHz, no figures printed"
  end
end
.endc
.end
