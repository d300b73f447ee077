#!/usr/bin/env python3
"""Detector bench: switching skew on the loop's own drivers, and standby."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402

COARSE_PS = 20
COARSE_FROM_PS = -40
COARSE_POINTS = 5
BISECTIONS = 7
STANDBY_FROM_NS = 300
STANDBY_TO_NS = 400
REF_EDGE_PS = 200
RING_MHZ = 1000
FIGURES = ("active_power_uw", "standby_power_uw", "standby_early_v", "standby_late_v")

# The loop's drivers and loads of the two detector pins, as in wandl_control
# and wandl_clock. The logic outputs are static levels through their buf_1.
DRIVERS = """\
.option method=trap klu

* supplies, detector on its own
vvdd vdd 0 {vdd}
vvdd_pd vdd_pd vdd 0
vvss vss 0 0

* clk_ref: 50 ohm reference source into ref_buffer, as the loop benches drive ref_clk
rref refsrc ref_clk 50
xref ref_clk dstby clk_ref vdd vss ref_buffer
xlr clk_ref vss vss vdd vdd clk_ref_l sky130_fd_sc_hd__buf_2
cw_ref clk_ref vss 8f

* div_clk: ring clock at {ring} MHz through a kit buffer into the prescaler and
* the counters at N = 20 (P = 10, S = 0), as in lock at 1000 MHz
vring ring_src 0 pulse(0 {vdd} 0.5n 60p 60p {ring_high}p {ring_period}p)
xbring ring_src vss vss vdd vdd ckdiv sky130_fd_sc_hd__buf_4
cw_ckdiv ckdiv vss 5f
xpre ckdiv mc prescaled vdd vss prescaler
xcnt prescaled dp0 dp1 dp2 dp3 ds ddiv_rst mc div_clk vdd vss counters
xld div_clk vss vss vdd vdd div_clk_l sky130_fd_sc_hd__buf_2
cw_div div_clk vss 8f
vp0 p0 0 0
vp1 p1 0 {vdd}
vp2 p2 0 0
vp3 p3 0 {vdd}
vs s 0 0
vrst div_rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xlp0 p0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_1
xlp1 p1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_1
xlp2 p2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_1
xlp3 p3 vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_1
xls s vss vss vdd vdd ds sky130_fd_sc_hd__buf_1
xlrs div_rst vss vss vdd vdd ddiv_rst sky130_fd_sc_hd__buf_1

* stby from the logic to the reference buffer and the detector
xlsb stby vss vss vdd vdd dstby sky130_fd_sc_hd__buf_1

xpd clk_ref div_clk dstby early late vdd_pd vss bbpd

* prop_path switches and one buf_1 each as the load
ibias vdd ibias 10u
xfast fast fast vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
xprop early late vdd vss vss ibias fast vdd 0 prop_path
xle early vss vss vdd vdd early_l sky130_fd_sc_hd__buf_1
xbl late vss vss vdd vdd late_next sky130_fd_sc_hd__buf_1
cw_early early vss 5f
cw_late late vss 5f
"""

SWEEP = """\
* bbpd skew sweep on the loop's drivers, at {corner}
.include {header}
.include {netlist}
{drivers}
.csparam supply={vdd}

* stby held low
vstby stby 0 0

* Reference: one rising edge while div_clk is high (an early decision), the
* test edge at the next divided rise, one edge while div_clk is low (a late
* decision) and the test edge at the divided rise after that. The first run
* finds the divided rises and places the test edges on them; the skews are
* then set through alterparam, because an altered pwl vector keeps only six
* digits of absolute time. A positive skew moves the reference edge earlier,
* so that div_clk comes later against clk_ref at the pins.
.param t_e=8n base2=25n t_l=39n base4=45n skew_early=0 skew_late=0
.csparam guess2=25n
.csparam guess4=45n
vref refsrc 0 pwl(0 0 {{t_e}} 0 {{t_e + {edge}p}} {vdd} {{t_e + 3n}} {vdd} {{t_e + 3n + {edge}p}} 0
+ {{base2 - skew_early}} 0 {{base2 - skew_early + {edge}p}} {vdd}
+ {{base2 - skew_early + 3n}} {vdd} {{base2 - skew_early + 3n + {edge}p}} 0
+ {{t_l}} 0 {{t_l + {edge}p}} {vdd} {{t_l + 3n}} {vdd} {{t_l + 3n + {edge}p}} 0
+ {{base4 - skew_late}} 0 {{base4 - skew_late + {edge}p}} {vdd}
+ {{base4 - skew_late + 3n}} {vdd} {{base4 - skew_late + 3n + {edge}p}} 0)

.control
set num_threads=1
let half = supply / 2

* place the edges: the divided rises are the same in every run
tran 9.7p 55n
meas tran r1 when v(div_clk)=half rise=1 from=2n
meas tran r2 when v(div_clk)=half rise=2 from=2n
meas tran r3 when v(div_clk)=half rise=3 from=2n
meas tran c2 when v(clk_ref)=half rise=2
meas tran c4 when v(clk_ref)=half rise=4
let place_e = r1 + 4n
let place_l = r2 + 14n
let place2 = guess2 + r2 - c2
let place4 = guess4 + r3 - c4
let place_read2 = r2 + 4n
let place_read4 = r3 + 4n
let place_stop = r3 + 5n
echo "divided rises $&r1 $&r2 $&r3"

* the sweep's vectors live in the constant plot, which every run can see
setplot const
let t_e = tran1.place_e
let t_l = tran1.place_l
let base2 = tran1.place2
let base4 = tran1.place4
let read2 = tran1.place_read2
let read4 = tran1.place_read4
let stop = tran1.place_stop
alterparam t_e = $&t_e
alterparam t_l = $&t_l
alterparam base2 = $&base2
alterparam base4 = $&base4

let step = {coarse}p
let coarse = {points}
let fine = {fine}
let lo_early = 0
let hi_early = 0
let lo_late = 0
let hi_late = 0
let found_early = 0
let found_late = 0
let index = 0
while index < coarse + fine
  if index < coarse
    let skew_early = {start}p + index * step
    let skew_late = skew_early
  else
    let skew_early = (lo_early + hi_early) / 2
    let skew_late = (lo_late + hi_late) / 2
  end
  alterparam skew_early = $&skew_early
  alterparam skew_late = $&skew_late
  reset

  * keep the time step off the 5 ps grid of the source corners, where a step
  * that lands on a corner stalls the run
  tran 9.7p $&stop
  meas tran tc2 when v(clk_ref)=half rise=2
  meas tran td2 when v(div_clk)=half rise=2 from=2n
  meas tran tc4 when v(clk_ref)=half rise=4
  meas tran td4 when v(div_clk)=half rise=3 from=2n
  meas tran early2 find v(early) at=$&read2
  meas tran early4 find v(early) at=$&read4
  let pin_early = td2 - tc2 - skew_early
  let pin_late = td4 - tc4 - skew_late
  let decision2 = early2 / supply
  let decision4 = early4 / supply
  echo "point $&skew_early $&decision2 $&skew_late $&decision4"

  * bracket each flip on the coarse grid, then bisect both
  if index < coarse
    if decision2 < 0.5
      if found_early < 0.5
        let lo_early = skew_early - step
        let hi_early = skew_early
        let found_early = 1
      end
    end
    if decision4 < 0.5
      if found_late < 0.5
        let lo_late = skew_late - step
        let hi_late = skew_late
        let found_late = 1
      end
    end
  else
    if decision2 > 0.5
      let lo_early = skew_early
    else
      let hi_early = skew_early
    end
    if decision4 > 0.5
      let lo_late = skew_late
    else
      let hi_late = skew_late
    end
  end
  let index = index + 1
end
let flip_early = (lo_early + hi_early) / 2 + pin_early
let flip_late = (lo_late + hi_late) / 2 + pin_late
echo "found early $&found_early"
echo "found late $&found_late"
echo "flip early $&flip_early"
echo "flip late $&flip_late"
.endc
.end
"""

STANDBY = """\
* bbpd standby on the loop's drivers, at {corner}
.include {header}
.include {netlist}
{drivers}
.csparam supply={vdd}

* 50 MHz reference with {edge} ps edges, running throughout
vref refsrc 0 pulse(0 {vdd} 5n {edge}p {edge}p 9.8n 20n)

* stby from the logic, asserted at 200 ns
vstby stby 0 pwl(0 0 200n 0 200.1n {vdd})

* Averages of supply current need no finer step than the 200 ps reference edges
.control
set num_threads=1
tran 40p {stop}n 0 40p
meas tran active avg i(vvdd_pd) from=100n to=200n
meas tran standby avg i(vvdd_pd) from={start}n to={stop}n
meas tran early_max max v(early) from={start}n to={stop}n
meas tran late_min min v(late) from={start}n to={stop}n
let active_uw = -supply * active * 1e6
let standby_uw = -supply * standby * 1e6
echo "figure active_power_uw $&active_uw"
echo "figure standby_power_uw $&standby_uw"
echo "figure standby_early_v $&early_max"
echo "figure standby_late_v $&late_min"
.endc
.end
"""


def switching_skew(flips, found, log):
    """The flips after an early and a late decision in ps, and their mean, from a sweep's echoes."""
    if ("early",) not in flips or ("late",) not in flips:
        raise BenchError(f"no flip in {log}")
    if any(found.get((side,), 0) < 0.5 for side in ("early", "late")):
        raise BenchError(f"the coarse sweep did not bracket both flips ({log})")
    early = flips[("early",)] * 1e12
    late = flips[("late",)] * 1e12
    return early, late, (early + late) / 2


def main():
    env = environment()
    vdd = env["vdd"]
    period_ps = 1e6 / RING_MHZ
    drivers = DRIVERS.format(vdd=vdd, ring=RING_MHZ, ring_period=f"{period_ps:g}",
                             ring_high=f"{period_ps / 2 - 60:g}")
    sweep = env["dir"] / "bbpd_sweep.sp"
    sweep.write_text(SWEEP.format(corner=env["corner"], header=env["header"], netlist=env["netlist"],
                                  drivers=drivers, vdd=vdd, edge=REF_EDGE_PS, coarse=COARSE_PS,
                                  points=COARSE_POINTS, fine=BISECTIONS, start=COARSE_FROM_PS))
    sweep_log = env["dir"] / "bbpd_sweep.log"
    standby = env["dir"] / "bbpd_standby.sp"
    standby.write_text(STANDBY.format(corner=env["corner"], header=env["header"], netlist=env["netlist"],
                                      drivers=drivers, vdd=vdd, edge=REF_EDGE_PS,
                                      start=STANDBY_FROM_NS, stop=STANDBY_TO_NS))
    standby_log = env["dir"] / "bbpd_standby.log"

    # The sweep and standby side by side
    note(f"bbpd: skew sweep and standby of the detector on the loop's drivers at {env['corner']}")
    cpu = run_parallel([(sweep, sweep_log), (standby, standby_log)])

    early, late, skew = switching_skew(read_values(sweep_log, "flip"), read_values(sweep_log, "found"),
                                       sweep_log)
    print(f"flip_after_early_ps = {early:.3f}")
    print(f"flip_after_late_ps = {late:.3f}")
    print(f"switching_skew_ps = {skew:.3f}")

    figures = {key[0]: value for key, value in read_values(standby_log, "figure").items()}
    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"standby run printed no {name} ({standby_log})")
        print(f"{name} = {figures[name]:.4f}")
    print(f"bbpd_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bbpd: {error}", file=sys.stderr)
        sys.exit(1)
