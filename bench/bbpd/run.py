#!/usr/bin/env python3
"""bbpd bench: standby current and the switching skew before and after the stby gate."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402

COARSE_PS = 10
COARSE_FROM_PS = -40
COARSE_POINTS = 9
BISECTIONS = 9
STANDBY_FROM_NS = 300
STANDBY_TO_NS = 500

COMMON = """\
.option method=trap

* supplies, detector on its own
vvdd vdd 0 {vdd}
vvdd_pd vdd_pd vdd 0

* prop_path switches and one buf_1 each as the load
ibias vdd ibias 10u
xfast fast fast vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
xprop early late vss vss ibias fast vdd 0 prop_path
xbe early 0 0 vdd vdd early_next sky130_fd_sc_hd__buf_1
xbl late 0 0 vdd vdd late_next sky130_fd_sc_hd__buf_1
vvss vss 0 0
cwe early 0 5f
cwl late 0 5f
"""

SWEEP = """\
* bbpd skew sweep, {design}, at {corner}
.include {header}
.include {netlist}
{extra}
{common}
.param skew=0
.csparam supply={vdd}

* reference clock rising at 5, 15, 25 and 35 ns through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* divided clock high at the 5 ns edge and low at the 25 ns edge, so the
* tests near 15 and 35 ns follow an early and a late decision
* The skews are set through alterparam, because an altered pwl vector keeps
* only six digits of absolute time.
.param skew_early=0 skew_late=0
vd d_src 0 pwl(0 0 1n 0 1.1n {vdd} 9.5n {vdd} 9.6n 0 {{14.95n + skew_early}} 0 {{15.05n + skew_early}} {vdd}
+ 19.5n {vdd} 19.6n 0 {{34.95n + skew_late}} 0 {{35.05n + skew_late}} {vdd})
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* stby held low from the logic
vstby sstby 0 0
xbs sstby 0 0 vdd vdd stby sky130_fd_sc_hd__buf_1

{dut}

.control
set num_threads=1
let half = supply / 2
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
  tran 9.7p 40n
  meas tran tc2 when v(clk)=half rise=1 from=10n
  meas tran td2 when v(d)=half rise=1 from=10n
  meas tran tc4 when v(clk)=half rise=1 from=30n
  meas tran td4 when v(d)=half rise=1 from=30n
  meas tran early2 find v(early) at=19n
  meas tran early4 find v(early) at=39n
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
* bbpd standby at {corner}
.include {header}
.include {netlist}
{common}
.csparam supply={vdd}

* reference and divided clocks at 50 MHz through kit buffers, d 2 ns late
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vd d_src 0 pulse(0 {vdd} 6.95n 100p 100p 9.9n 20n)
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* stby from the logic, asserted at 200 ns
vstby sstby 0 pwl(0 0 200n 0 200.1n {vdd})
xbs sstby 0 0 vdd vdd stby sky130_fd_sc_hd__buf_1

xdut clk d stby early late vdd_pd vss bbpd

.control
set num_threads=1
tran 20p {stop}n 0 20p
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


def main():
    env = environment()
    vdd = env["vdd"]
    common = COMMON.format(vdd=vdd)
    decks = []
    for design, extra, dut in [("gated", "", "xdut clk d stby early late vdd_pd vss bbpd")]:
        deck = env["dir"] / f"bbpd_sweep_{design}.sp"
        deck.write_text(SWEEP.format(design=design, corner=env["corner"], header=env["header"],
                                     netlist=env["netlist"], extra=extra, common=common, vdd=vdd, dut=dut,
                                     coarse=COARSE_PS, points=COARSE_POINTS, fine=BISECTIONS, start=COARSE_FROM_PS))
        decks.append((design, deck, env["dir"] / f"bbpd_sweep_{design}.log"))
    standby = env["dir"] / "bbpd_standby.sp"
    standby.write_text(STANDBY.format(corner=env["corner"], header=env["header"], netlist=env["netlist"],
                                      common=common, vdd=vdd, start=STANDBY_FROM_NS, stop=STANDBY_TO_NS))
    standby_log = env["dir"] / "bbpd_standby.log"

    # Run the sweep, then standby
    note(f"bbpd: skew sweep of the detector at {env['corner']}")
    cpu = run_parallel([(deck, log) for _, deck, log in decks])
    note("bbpd: standby with clk_ref running")
    cpu += run_parallel([(standby, standby_log)])

    # Report the switching skews
    offsets = {}
    for design, _, log in decks:
        values = read_values(log, "flip")
        if ("early",) not in values or ("late",) not in values:
            raise BenchError(f"{design}: no flip in {log}")
        brackets = read_values(log, "found")
        if any(brackets.get((side,), 0) < 0.5 for side in ("early", "late")):
            raise BenchError(f"{design}: the coarse sweep did not bracket both flips ({log})")
        early = values[("early",)] * 1e12
        late = values[("late",)] * 1e12
        offsets[design] = (early + late) / 2
        print(f"flip_after_early_ps = {early:.3f}")
        print(f"flip_after_late_ps = {late:.3f}")
        print(f"offset_ps = {offsets[design]:.3f}")

    # Report standby
    figures = {key[0]: value for key, value in read_values(standby_log, "figure").items()}
    for name in ("active_power_uw", "standby_power_uw", "standby_early_v", "standby_late_v"):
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
