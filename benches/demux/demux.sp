clkdiv4 and demux14 with a PRBS-7 stream

.param period=125p
.param edge=10p
.param clock_start=100p
.param launch=25p
.param launch_start={clock_start+edge/2+period/2+launch}
.param half_p=0
.param half_n=1
.param quarter_p=0
.param quarter_n=1

Vdivider vdd_divider 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* data clock
Vclkp clkp_src 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period/2-edge} {period})
Vclkn clkn_src 0 pulse(0 {vdd} {clock_start+period/2} {edge} {edge} {period/2-edge} {period})
Rclkp clkp_src clkp 100
Rclkn clkn_src clkn 100
Cwire_clkp clkp 0 {8f*wscale*cscale}
Cwire_clkn clkn 0 {8f*wscale*cscale}

* data after the retiming rank, changing launch after clkn rises
.include $ROOT/benches/demux/prbs7_stream.inc
Rdata0 data_src d0 100
Rdata1 data_src d1 100
Rdata2 data_src d2 100
Rdata3 data_src d3 100
Cwire_d0 d0 0 {4f*wscale*cscale}
Cwire_d1 d1 0 {4f*wscale*cscale}
Cwire_d2 d2 0 {4f*wscale*cscale}
Cwire_d3 d3 0 {4f*wscale*cscale}

Xdivider clkp clkn c4p c4n c2p c2n vdd_divider 0 clkdiv4
Cwire_c4p c4p 0 {8f*wscale*cscale}
Cwire_c4n c4n 0 {8f*wscale*cscale}
Cwire_c2p c2p 0 {28f*wscale*cscale}
Cwire_c2n c2n 0 {8f*wscale*cscale}

* the four demuxes of a lane, each output with its wire to the logic
Xdemux0 d0 c4p c4n c2p c2n q0 q1 q2 q3 vdd_demux 0 demux14
Xdemux1 d1 c4p c4n c2p c2n p4 p5 p6 p7 vdd_demux 0 demux14
Xdemux2 d2 c4p c4n c2p c2n p8 p9 p10 p11 vdd_demux 0 demux14
Xdemux3 d3 c4p c4n c2p c2n p12 p13 p14 p15 vdd_demux 0 demux14
Cwire_q0 q0 0 {20f*wscale*cscale}
Cwire_q1 q1 0 {20f*wscale*cscale}
Cwire_q2 q2 0 {20f*wscale*cscale}
Cwire_q3 q3 0 {20f*wscale*cscale}
Cwire_p4 p4 0 {20f*wscale*cscale}
Cwire_p5 p5 0 {20f*wscale*cscale}
Cwire_p6 p6 0 {20f*wscale*cscale}
Cwire_p7 p7 0 {20f*wscale*cscale}
Cwire_p8 p8 0 {20f*wscale*cscale}
Cwire_p9 p9 0 {20f*wscale*cscale}
Cwire_p10 p10 0 {20f*wscale*cscale}
Cwire_p11 p11 0 {20f*wscale*cscale}
Cwire_p12 p12 0 {20f*wscale*cscale}
Cwire_p13 p13 0 {20f*wscale*cscale}
Cwire_p14 p14 0 {20f*wscale*cscale}
Cwire_p15 p15 0 {20f*wscale*cscale}

* divider start state, the rails of each stage as fractions of vdd
.ic v(xdivider.half_p)={half_p*vdd} v(xdivider.half_n)={half_n*vdd}
.ic v(xdivider.quarter_p)={quarter_p*vdd} v(xdivider.quarter_n)={quarter_n*vdd}

.control
set noaskquit
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1
set failures = 0
set period = 125e-12
set first_check = 1.2e-9

* runs: 0 the long run, 1 to 3 other start states, 4 to 7 latest launch, 8 to 11 earliest launch
set late_pass = 25e-12
set late_fail = 125e-12
set early_pass = 25e-12
set early_fail = -75e-12
let run = 0
repeat 12
  set run = "$&run"
  let stop = 2.5e-9
  let launch = 25e-12
  if run eq 0
    let stop = 16e-9
  end
  if run eq 1
    alterparam half_p = 1
    alterparam half_n = 0
  end
  if run eq 2
    alterparam half_p = 0
    alterparam half_n = 1
    alterparam quarter_p = 1
    alterparam quarter_n = 0
  end
  if run eq 3
    alterparam half_p = 0
    alterparam half_n = 0
    alterparam quarter_p = 1
    alterparam quarter_n = 1
  end
  if run eq 4
    alterparam quarter_p = 0
    alterparam quarter_n = 1
  end
  if (run ge 4) & (run le 7)
    let launch = ($late_pass + $late_fail)/2
  end
  if run ge 8
    let launch = ($early_pass + $early_fail)/2
  end
  set stop = "$&stop"
  set launch = "$&launch"
  alterparam launch = $launch
  reset
  tran 1p $stop uic

  if time[length(time)-1] lt $stop*0.9999
    echo "run $run stopped at $&time[length(time)-1]"
    set failures = 1
  end
  let vmid = v(vdd_divider)[0]/2
  * the bits expected are those of the nominal launch, so that a moved launch shows as errors
  let launch_start = 100p + 5p + 62.5p + 25p

  * every group of four read at c2p rising, against the bits on d at its own capture edges
  let errors = 0
  let groups = 0
  let slowest = 0
  let fastest = 1
  let previous = vector(4)
  let k = 1
  repeat 40
    let edge_time = 0
    meas tran edge_time when v(c2p)=vmid rise=$&k
    let k = k + 1
    if (edge_time ge $first_check) & (edge_time le $stop - 20p)
      let from = edge_time - 500p
      let capture = 0
      let launch_edge = 0
      meas tran capture when v(c4n)=vmid rise=1 from=$&from
      meas tran launch_edge when v(c2n)=vmid rise=1 from=$&from
      let newest = floor((capture - launch_start)/$period) + 1
      let groups = groups + 1
      foreach j 0 1 2 3
        let expected = bits[newest - 3 + $j]
        meas tran level find v(q$j) at=$&edge_time
        let got = level gt vmid
        if got ne expected
          let errors = errors + 1
        end
        if (groups gt 1) & (got ne previous[$j])
          let crossing = 0
          meas tran crossing when v(q$j)=vmid cross=1 from=$&launch_edge to=$&edge_time
          let delay = crossing - launch_edge
          let slowest = max(slowest, delay)
          let fastest = min(fastest, delay)
        end
        let previous[$j] = got
      end
    end
  end
  let passed = (errors eq 0) & (groups ge 2)

  if run le 3
    echo "start state $run: $&groups groups, $&errors errors"
    if passed eq 0
      set failures = 1
    end
  end
  if (run ge 4) & (run le 7)
    if passed
      set late_pass = $launch
    else
      set late_fail = $launch
    end
  end
  if run ge 8
    if passed
      set early_pass = $launch
    else
      set early_fail = $launch
    end
  end

  * figures of the long run
  if run eq 0
    let bits_checked = 4*groups
    let bit_errors = errors
    let clk_to_q_max_ps = slowest*1e12
    let clk_to_q_min_ps = fastest*1e12
    meas tran c2_period_first when v(c2p)=vmid rise=4
    meas tran c2_period_last when v(c2p)=vmid rise=28
    let c2_period_ps = (c2_period_last - c2_period_first)/24*1e12
    meas tran c4_first when v(c4p)=vmid rise=8
    meas tran c4_last when v(c4p)=vmid rise=56
    let c4_period_ps = (c4_last - c4_first)/48*1e12
    meas tran clock_edge when v(clkp)=vmid rise=1 from=8n
    meas tran c4p_edge when v(c4p)=vmid cross=1 from=$&clock_edge
    meas tran c4n_edge when v(c4n)=vmid cross=1 from=$&clock_edge
    meas tran c2p_edge when v(c2p)=vmid cross=1 from=$&clock_edge
    meas tran c2n_edge when v(c2n)=vmid cross=1 from=$&clock_edge
    let c4_delay_ps = (c4p_edge - clock_edge)*1e12
    let c4_skew_ps = (c4n_edge - c4p_edge)*1e12
    let c2_skew_ps = (c2n_edge - c2p_edge)*1e12
    meas tran divider_current avg i(vdivider) from=2n to=16n
    meas tran demux_current avg i(vdemux) from=2n to=16n
    let divider_ua = -divider_current*1e6
    let demux_ua = -demux_current*1e6/4
    print bits_checked bit_errors clk_to_q_min_ps clk_to_q_max_ps c2_period_ps c4_period_ps
    print c4_delay_ps c4_skew_ps c2_skew_ps divider_ua demux_ua
    if (bit_errors ne 0) | (bits_checked lt 100)
      set failures = 1
    end
  end
  let run = run + 1
end

* launch window after clkn rising that the demux captures without error
let latest_launch_ps = $late_pass*1e12
let earliest_launch_ps = $early_pass*1e12
print latest_launch_ps earliest_launch_ps
echo "failures = $failures"
if $failures eq 0
  echo done
end
.endc
.end
