clkgen_phases: two-phase clock generator, gaps, leads, edges and current
* ============================================================================
* clkgen_phases.sp   Phase timing and current of clkgen
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* The clock rises at a quarter period so that no edge sits on a period
* boundary, where the measurement windows start. clear_n holds the reset for
* two periods.

.param tclk  = {1/fclk}
.param tedge = 2n

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vddl   vddl   0  {vddl}
Vfclk  fsense 0  {fclk}

Vck    cks    0  pulse(0 {vddl} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vclear clears 0  pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vddl})
Rck    cks    fclk     1k
Rclear clears clear_n  1k

* ----------------------------------------------------------------------------
* Device under test and line loads
* ----------------------------------------------------------------------------

Xdut vdd vss vddl fclk clear_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b clkgen

Cp1    p1     0  0.4p
Cp1b   p1_b   0  0.4p
Cp1e   p1e    0  0.4p
Cp1eb  p1e_b  0  0.4p
Cp2    p2     0  0.4p
Cp2b   p2_b   0  0.4p
Cp2e   p2e    0  0.4p
Cp2eb  p2e_b  0  0.4p
Crst   rst    0  0.4p
Crstb  rst_b  0  0.4p

.csparam tclk = {tclk}

.control
set num_threads=1
let time_step = tclk/50
let time_stop = 6*tclk
tran $&time_step $&time_stop

let fc   = v(fsense)[0]
let tc   = 1/fc
let vsup = v(vdd)[0]
let vmid = vsup/2
let vlo  = 0.1*vsup
let vhi  = 0.9*vsup

* ----------------------------------------------------------------------------
* Non-overlap gaps, early-phase leads and complement skew
* ----------------------------------------------------------------------------
* Edges are taken at mid-supply in periods 3 to 5, first the p2 pair turning
* off and the p1 pair on, then the reverse. A failed meas keeps its previous
* value, so each result is preset to one that fails its figure.

let gap  = 1
let lmin = 1
let lmax = 0
let skew = 0
foreach k 3 4 5
  foreach half 0 1
    if $half = 0
      let tw = ($k+0.05)*tc
      set ot = p2
      set ob = p2_b
      set oe = p2e
      set oeb = p2e_b
      set nt = p1
      set nb = p1_b
      set ne = p1e
      set neb = p1e_b
    else
      let tw = ($k+0.55)*tc
      set ot = p1
      set ob = p1_b
      set oe = p1e
      set oeb = p1e_b
      set nt = p2
      set nb = p2_b
      set ne = p2e
      set neb = p2e_b
    end

    let tft = 10
    let tfb = 10
    let tfe = 10
    let tfeb = 10
    meas tran tft  when v($ot)=$&vmid  fall=1 td=$&tw
    meas tran tfb  when v($ob)=$&vmid  rise=1 td=$&tw
    meas tran tfe  when v($oe)=$&vmid  fall=1 td=$&tw
    meas tran tfeb when v($oeb)=$&vmid rise=1 td=$&tw

    let trt = -10
    let trb = -10
    let tre = -10
    let treb = -10
    meas tran trt  when v($nt)=$&vmid  rise=1 td=$&tw
    meas tran trb  when v($nb)=$&vmid  fall=1 td=$&tw
    meas tran tre  when v($ne)=$&vmid  rise=1 td=$&tw
    meas tran treb when v($neb)=$&vmid fall=1 td=$&tw

    let offa = 0.5*(tft+tfb+abs(tft-tfb))
    let offb = 0.5*(tfe+tfeb+abs(tfe-tfeb))
    let toff = 0.5*(offa+offb+abs(offa-offb))
    let ona  = 0.5*(trt+trb-abs(trt-trb))
    let onb  = 0.5*(tre+treb-abs(tre-treb))
    let ton  = 0.5*(ona+onb-abs(ona-onb))
    if ton-toff < gap
      let gap = ton-toff
    end

    foreach lead tft-tfe tfb-tfeb
      let x = $lead
      if x < lmin
        let lmin = x
      end
      if x > lmax
        let lmax = x
      end
    end

    foreach pair tft-tfb tfe-tfeb trt-trb tre-treb
      let x = abs($pair)
      if x > skew
        let skew = x
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Edge rates of the phase lines
* ----------------------------------------------------------------------------

let tw   = 3*tc
let edge = 0
foreach line p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
  let er = 1
  let ef = 1
  meas tran er trig v($line) val=$&vlo rise=1 td=$&tw targ v($line) val=$&vhi rise=1 td=$&tw
  meas tran ef trig v($line) val=$&vhi fall=1 td=$&tw targ v($line) val=$&vlo fall=1 td=$&tw
  if er > edge
    let edge = er
  end
  if ef > edge
    let edge = ef
  end
end

* ----------------------------------------------------------------------------
* Level shifter delays
* ----------------------------------------------------------------------------
* From fclk at half vddl to ck and ckb at mid-supply, in period 3

let tw    = 3*tc
let vlmid = v(vddl)[0]/2
let ckup   = 1
let ckdown = 1
let ckbup  = 1
let ckbdn  = 1
meas tran ckup   trig v(fclk) val=$&vlmid rise=1 td=$&tw targ v(xdut.ck)  val=$&vmid rise=1 td=$&tw
meas tran ckdown trig v(fclk) val=$&vlmid fall=1 td=$&tw targ v(xdut.ck)  val=$&vmid fall=1 td=$&tw
meas tran ckbdn  trig v(fclk) val=$&vlmid rise=1 td=$&tw targ v(xdut.ckb) val=$&vmid fall=1 td=$&tw
meas tran ckbup  trig v(fclk) val=$&vlmid fall=1 td=$&tw targ v(xdut.ckb) val=$&vmid rise=1 td=$&tw
let ls_ck_rise_ns  = ckup*1e9
let ls_ck_fall_ns  = ckdown*1e9
let ls_ckb_fall_ns = ckbdn*1e9
let ls_ckb_rise_ns = ckbup*1e9

* ----------------------------------------------------------------------------
* Supply current, reset lines and step count
* ----------------------------------------------------------------------------

let ta = 3*tc
let tb = 6*tc
let ivdd = 1
meas tran ivdd avg i(Vdd) from=$&ta to=$&tb
let idd = -ivdd*1e6

let tr1 = 1.5*tc
let tr2 = 5.5*tc
let rsthi  = 0
let rstbhi = vsup
let rstlo  = vsup
let rstblo = 0
meas tran rsthi  find v(rst)   at=$&tr1
meas tran rstbhi find v(rst_b) at=$&tr1
meas tran rstlo  find v(rst)   at=$&tr2
meas tran rstblo find v(rst_b) at=$&tr2
let rstok = 0
if rsthi > vhi
  if rstbhi < vlo
    if rstlo < vlo
      if rstblo > vhi
        let rstok = 1
      end
    end
  end
end

let gapns  = gap*1e9
let leadlo = lmin*1e9
let leadhi = lmax*1e9
let edgens = edge*1e9
let skewns = skew*1e9
let spc    = length(time)/6

echo "gap_ns = $&gapns"
echo "lead_min_ns = $&leadlo"
echo "lead_max_ns = $&leadhi"
echo "edge_ns = $&edgens"
echo "skew_ns = $&skewns"
echo "idd_ua = $&idd"
echo "rst_ok = $&rstok"
echo "ls_ck_rise_ns = $&ls_ck_rise_ns"
echo "ls_ck_fall_ns = $&ls_ck_fall_ns"
echo "ls_ckb_fall_ns = $&ls_ckb_fall_ns"
echo "ls_ckb_rise_ns = $&ls_ckb_rise_ns"
echo "steps_per_cycle = $&spc"
.endc

.end
