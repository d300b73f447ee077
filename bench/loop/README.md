# Loop bench

The `loop` bench runs the whole transistor loop at one corner, with the logic in Icarus through `d_cosim`, and the real-number model fitted at the same corner beside it. How it runs and what it prints is described in the design notes (How the loop bench runs, Closed loop). You run it at the typical corner with

    make loop

or at any corner with `signoff sim signoff/wandl.toml loop --corner C`. The run folder keeps every deck, log and waveform, and `loop_state.json`, which names the transistor runs and holds the fitted model.

| Option | Use |
|---|---|
| `--state STATE` | measure the transistor runs and the model of an earlier run again, with no simulation |
| `--replay STATE` | run this tree's model against the transistor runs of an earlier run and judge `model_agreement` and `model_agreement_phase`, exiting 1 if one is missed (`make model-faults` runs it on patched copies) |

## Loop deck checks

Two one-off measurements on the bench's own band search deck at tt (band 24, code 512, 10 ps, the run folder's `header.spice`, `cells.spice` and `.spiceinit`), frequencies from the rising crossings of `clk_out` over the deck's own window (schematic):

| Deck | Ring | Against the first |
|---|---|---|
| `trtol=1` set in the deck | 994.934051 MHz | |
| ngspice's default trtol (7) | 994.905197 MHz | -29.0 ppm |
| default trtol, one unloaded `adc_bridge` added, so ngspice lowers trtol to 1 itself | 994.934051 MHz | +0.00004 ppm |
| `trtol=1`, filter shorts closed throughout | 994.276299 MHz | -661 ppm |
| `trtol=1`, filter shorts open from the operating point | 1001.70204 MHz | +6802 ppm |

A deck with `trtol=1` set therefore runs the ring that a deck with the logic runs, which is why every loop deck form sets it. The search deck opens the shorts 22.1 ns after the release, and that opening steps `vbp` by -0.77 mV (switch charge that the dummies do not cancel), 661 ppm of ring frequency. A deck that starts with the shorts open differs far more: the clamp's release moves about 6.6 fC of gate charge onto `vbp` (0.81 pF behind 46.2 MOhm, a time constant of about 40 us), which leaves `vbp` 8.1 mV low, while with the short closed the replica amplifier restores it within 13 ns. The fit runs therefore hold the shorts closed. `vbp` also loses a small charge at every accepted time point while the ring runs (39, 94 and 178 pA at 20, 10 and 5 ps), which is numerical, and the ring frequency moves by -500 and +233 ppm at 20 and 5 ps against 10 ps. Every transistor run of the bench holds 10 ps for that reason.
