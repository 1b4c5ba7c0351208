div2 and div678 in cascade
* ==============================================================================
* divider.spice  Divider chain ratio, duty, delay and power
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param fclk   = 800e6
.param tclk   = {1/fclk}
.param tedge  = 40p

* One ideal generator, each chain fed through its own 50 ohm
Vgen gen 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})

* ------------------------------------------------------------------------------
* Chains: nsel 0, 1, 2, each from two power-up states
* ------------------------------------------------------------------------------
.subckt chain gen nsel1 nsel0 outp outn vdd
Rsrc   gen    clk    50
Xdiv2  clk    clk2p  clk2n  vdd  0  div2
Xdiv678 clk2p nsel1  nsel0  outp outn vdd  0  div678
* Clock wire estimate, and a dummy equal to the div678 clock input plus wire
Cwire  clk2p  0  3f
Cdummy clk2n  0  13f

* Detector inputs (10 fF each), logic and wire estimate (20 fF)
Cpdp   outp   0  10f
Cpdn   outn   0  10f
Clogic outp   0  20f
.ends

Vsup01 sup01 0 {vdd}
Vsup02 sup02 0 {vdd}
Vsup11 sup11 0 {vdd}
Vsup12 sup12 0 {vdd}
Vsup21 sup21 0 {vdd}
Vsup22 sup22 0 {vdd}

Xc01 gen 0     0     out01 outn01 sup01 chain
Xc02 gen 0     0     out02 outn02 sup02 chain
Xc11 gen 0     sup11 out11 outn11 sup11 chain
Xc12 gen 0     sup12 out12 outn12 sup12 chain
Xc21 gen sup21 0     out21 outn21 sup21 chain
Xc22 gen sup22 0     out22 outn22 sup22 chain

* Power-up states: 1 = counter 0000 and div2 low, 2 = counter 1100 (longest
* recovery for every ratio) and div2 high
.ic v(xc01.xdiv678.n3)=0    v(xc01.xdiv678.n2)=0    v(xc01.xdiv678.n1)=0 v(xc01.xdiv678.n0)=0 v(xc01.xdiv2.q)=0
.ic v(xc11.xdiv678.n3)=0    v(xc11.xdiv678.n2)=0    v(xc11.xdiv678.n1)=0 v(xc11.xdiv678.n0)=0 v(xc11.xdiv2.q)=0
.ic v(xc21.xdiv678.n3)=0    v(xc21.xdiv678.n2)=0    v(xc21.xdiv678.n1)=0 v(xc21.xdiv678.n0)=0 v(xc21.xdiv2.q)=0
.ic v(xc02.xdiv678.n3)={vdd} v(xc02.xdiv678.n2)={vdd} v(xc02.xdiv678.n1)=0 v(xc02.xdiv678.n0)=0 v(xc02.xdiv2.q)={vdd}
.ic v(xc12.xdiv678.n3)={vdd} v(xc12.xdiv678.n2)={vdd} v(xc12.xdiv678.n1)=0 v(xc12.xdiv678.n0)=0 v(xc12.xdiv2.q)={vdd}
.ic v(xc22.xdiv678.n3)={vdd} v(xc22.xdiv678.n2)={vdd} v(xc22.xdiv678.n1)=0 v(xc22.xdiv678.n0)=0 v(xc22.xdiv2.q)={vdd}

* ------------------------------------------------------------------------------
* Runs at 800 MHz, 1.3 GHz and 600 MHz
* ------------------------------------------------------------------------------
.control
set num_threads=1

foreach fclk 800e6 1.3e9 600e6
  alterparam fclk = $fclk
  reset
  let tper  = 1/$fclk
  let tstop = 130*tper
  let tmax  = tper/50
  tran 1p $&tstop 0 $&tmax
  let vth = v(sup21)[0]/2
  let okrun = 1

  * Ratio from five rising output edges of each chain
  foreach sel 0 1 2
    let nexp = 12 + 2*$sel
    foreach state 1 2
      let t3 = 0
      let t4 = 0
      let t5 = 0
      let t6 = 0
      let t7 = 0
      let tf = 0
      meas tran t3 when v(out$sel$state)=$&vth rise=3 > /dev/null
      meas tran t4 when v(out$sel$state)=$&vth rise=4 > /dev/null
      meas tran t5 when v(out$sel$state)=$&vth rise=5 > /dev/null
      meas tran t6 when v(out$sel$state)=$&vth rise=6 > /dev/null
      meas tran t7 when v(out$sel$state)=$&vth rise=7 > /dev/null
      let periods = vector(4)
      let periods[0] = (t4-t3)/tper
      let periods[1] = (t5-t4)/tper
      let periods[2] = (t6-t5)/tper
      let periods[3] = (t7-t6)/tper
      if maximum(abs(periods-nexp)) > 0.02
        let okrun = 0
      end
      if $state = 1
        let ratio = (t7-t3)/tper/4
        meas tran tf when v(out$sel$state)=$&vth fall=1 td=$&t3 > /dev/null
        let duty = 100*(tf-t3)/(t4-t3)
        if $fclk eq 800e6
          echo div_ratio_nsel$sel = $&ratio
          echo duty_pct_nsel$sel = $&duty
        end
      end
    end
  end

  * Delay from the clock pin to outp, through both stages
  let tclk   = 0
  let tdiv2  = 0
  let tout   = 0
  let tend   = 0
  let tdiv2f = 0
  let tdiv2r = 0
  meas tran tclk when v(xc21.clk)=$&vth rise=1 > /dev/null
  meas tran tdiv2 when v(xc21.clk2p)=$&vth rise=20 > /dev/null
  meas tran tout when v(out21)=$&vth rise=4 > /dev/null
  meas tran tend when v(out21)=$&vth rise=7 > /dev/null
  let first  = tdiv2 - tclk
  let second = tout - tdiv2
  let delay  = first - tper*floor(first/tper) + second - 2*tper*floor(second/(2*tper))

  * div2 duty
  meas tran tdiv2f when v(xc21.clk2p)=$&vth fall=1 td=$&tdiv2 > /dev/null
  meas tran tdiv2r when v(xc21.clk2p)=$&vth rise=21 > /dev/null
  let duty2 = 100*(tdiv2f-tdiv2)/(tdiv2r-tdiv2)

  if $fclk eq 800e6
    let pwr = -i(vsup21)*v(sup21)
    meas tran pavg avg pwr from=$&tout to=$&tend > /dev/null
    let delay_ps = delay*1e12
    let power_uw = pavg*1e6
    echo div_delay_ps = $&delay_ps
    echo div2_duty_pct = $&duty2
    echo div_power_uw = $&power_uw
    echo div_ok = $&okrun
  end
  if $fclk eq 1.3e9
    let delay_ps = delay*1e12
    echo div_delay_max_ps = $&delay_ps
    echo div2_duty_max_pct = $&duty2
    echo div_ok_max = $&okrun
  end
  if $fclk eq 600e6
    echo div_ok_min = $&okrun
  end
end
.endc

.end
