# rgc layout: design notes

The regulated common-gate core (ip/rgc.spice, every device of it) is drawn by one KLayout script,
`layout/rgc.py`, on the kit's PCells (library SG13_dev): `make` builds `build/layout/rgc.gds`
(5 s), and `make layout-png` makes `doc/rgc_layout.png` from it. The script places PCells and
draws its own gate straps, tracks, spine, ring frames and labels; nothing is routed by a tool.

Size 110.1 x 190.8 um (21,002 um2). `signoff run signoff/rgc.toml -j 2` (the core's own analog
configuration, 36 s): DRC clean on the kit's deck (antenna and density rules
are not run on a block), LVS matched, capacitance-only extraction with 673 fF of wiring
capacitance, core_phase_margin met at the four corners, the planted layout fault caught; SIGNOFF
PASS.

## What is where

- A device column (left, 48.7 um wide) of rows and channels, bottom up: a substrate ring holding
  the sinks MS, the input devices M1 (facing down) and the boosters M2 with the gate stoppers R_G
  at the row's ends, with a substrate tie at each end of each of these three rows; an NWell ring holding the booster loads ML (facing down) and the PMOS of the
  bias lines and keeper; a substrate ring holding the NMOS of the bias lines and keeper, the
  keeper's 20 um devices (with a substrate tie in each long row), and the resistor row.
- Each row's source and drain strips leave upwards and its gates (fingers run on to a poly bar
  with one contact) downwards, in Metal1, to Metal2 tracks in the channel between rows. A net
  reached from both sides of a channel shares one track unless a strap from below would cross
  one from above. Tracks end on a Metal3 spine right of the device column, one column a net.
- The caps, two abreast right of the spine: each bottom plate leaves by a Metal5 tab, each top
  plate by a TopMetal1 tab and TopVia1 down to a Metal5 island; both run along Metal4 to the spine.
- Every port is labelled on its spine column (Metal3); the probed internal nets g1m and g1r on
  their Metal2 tracks, bgm, bgr, inr, ng and pg on their spine columns. The extracted netlist
  keeps those names.
- Tracks and spine columns are ordered by kind of net: the filtered lines ng and pg, then the
  supplies, then the diodes that feed the lines, the keeper's nodes and the control lines.

## Matching structures

- M1 and M1r: seven units of 25u/0.45u ng=2 in one row, `x A A B A A x`: four M1 units (A), the
  replica's unit (B) in the centre, an end dummy (x) at each side; the right half is drawn
  mirrored. The script gives each unit's drain, gate and source straps in three separate strings
  (`M1_DRAIN`, `M1_GATE`, `M1_SOURCE`), so a slip in one of them changes connectivity.
- Dummies: drain, gate and source all on AVSS (bulk the substrate, AVSS): shorted devices that
  the match drops.
- Boosters: `A A B A A` (M2a, M2b, M2r, M2c, M2d), the right half mirrored about the centre line;
  the sinks MS and the loads ML likewise.
- R_D and R_Dr: four identical 5 k rppd units 2u x 38.4u side by side in the order A B B A (R_D's
  two units outside, in parallel; R_Dr's two in the middle, in series through rdr): common
  centroid. C_D (four 0.5 pF units) and C_Dr are arrayed beside them in the cap column.
- Guard rings: a substrate tie ring (ptap bars, AVSS) around each NMOS region and an NWell tie
  ring (ntap bars 1 um wide, AVDD) around the PMOS, each joined by a Metal1 frame.
- Substrate ties: every part of the N+ active lies within 15.42 um of a tie (the kit allows 20 um;
  `python3 layout/ties.py build/layout/rgc.gds`, and `tests/test_ties.py` in `make test`). The
  kit's deck, which signoff's DRC runs, flags an N+ active only when the whole of it is out of a
  tie's reach, so it does not see a row whose middle is out of reach.

## Figures, schematic against extracted

All runs `signoff sim CONFIG BENCH --corner C -j 1 --out build/runs/layout/BENCH_C_{ext,sch}`,
the schematic ones with `--schematic`; CONFIG is signoff/clupix.toml, for core signoff/rgc.toml.
"Extracted" is the rgc core from its layout (capacitance only) with the other blocks schematic;
"schematic" is rgc's schematic, which no longer carries estimated wire loads on rgc's nets.

| bench | figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| pe | peak_mv, extracted | 18.81 | 21.23 | 20.91 | 16.45 |
| pe | peak_mv, schematic | 19.00 | 21.44 | 21.13 | 16.63 |
| pe | rise_ns, extracted | 11.17 | 11.86 | 11.49 | 10.18 |
| pe | rise_ns, schematic | 11.09 | 11.78 | 11.44 | 10.12 |
| pe | snr (.noise estimate), extracted | 10.16 | 12.48 | 9.49 | 8.28 |
| pe | snr (.noise estimate), schematic | 10.19 | 12.50 | 9.55 | 8.33 |
| stab | pm_deg main / replica, extracted | 61.6 / 82.8 | 63.9 / 83.0 | 58.3 / 84.0 | 58.8 / 82.3 |
| stab | pm_deg main / replica, schematic | 64.6 / 82.7 | 66.8 / 83.0 | 61.3 / 84.0 | 61.6 / 82.2 |
| core | pm_deg main / replica, extracted | 61.3 / 82.8 | 63.5 / 83.0 | 58.0 / 84.0 | 58.5 / 82.3 |
| core | pm_deg main / replica, schematic | 64.2 / 82.7 | 66.4 / 83.0 | 60.9 / 84.0 | 61.2 / 82.3 |
| wake | settle_us, extracted | 1.48 | | 1.67 | |
| wake | settle_us, schematic | 1.34 | | 1.49 | |

The core bench differs from stab in its loads: the real gain block on tia_out and tia_ref and the
real bias block feeding both (stab has a dummy gain-pair gate on each). Its measurement,
`benches/loopgain.inc`, is tested on known loops by `tests/test_loopgain.py`.

## Planted faults

- `m1_fingers_swapped` (signoff/rgc.toml, fails lvs): the gate straps of the row's third and
  fourth units swapped. `signoff extract` on a patched copy: no match (a unit of M1 on g1r).
- `rgc_no_ccr` (signoff/clupix.toml, fails spec:rgc_stability): C_Cr left out of the schematic
  and the layout. stab on a patched copy, extracted: replica 38.6 / 37.1 / 41.5 / 39.8 deg
  (tt / slow_cold / slow_hot / fast_hot), main unchanged.

## Design failures met, with cause and fix

1. **Folded filter resistors.** The rhigh PCell's l is one stripe: l = 40u with 7 bends drew
   328 um, and the match read 328.26u against 320u. The model adds (2 w_eff/1.85 + ps) for each
   bend, the match 1.18u. Fix: l = 39.19u a stripe (match 321.8u, model 318.3u); R_FP 39.3u.
2. **Ring corners.** Tap bars abutting at the corners put contacts closer than 0.18 um and left Metal1
   notches. Fix: side bars stop 0.4 um short; one Metal1 frame joins the four bars.
3. **NWell around its ties.** With thick oxide over the whole column, the NWell ring's ties sat
   in it, where the NWell must enclose them by 0.62 um; 0.5 um failed. Fix: NWell 0.8 um beyond
   the ring.
4. **Top-plate tabs.** A tab's TopMetal1 pad came 1.4 um from the next cap's plate (1.64 um
   needed). Fix: 5 um between cap rows.
5. **Straps meeting on a shared track.** Two vias overlapped where straps from both sides met
   one track at nearly the same x. Fix: one via at such a spot, a Metal1 bridge to the other strap.
6. **Thick oxide by rows.** With the oxide limited to the MOS rows, the PMOS PCells' own oxide
   (0.62 um around) came closer than 0.86 um between rows. Fix: 0.7 um around each row; rows
   closer than 1 um share one region. The resistors carry no thick oxide.
7. **Main-loop margin.** The first arrangement (M1 facing up, R_G in M1's row) put 72 fF of
   wiring on bgm and g1m, and the main margin fell from 64.2 to 59.7 deg (core, tt). Fix: M1 faces
   down, R_G sits in the booster row between the channels of M1's gates and the boosters'
   drains, and shared tracks: 47 fF, 61.3 deg.
8. **Wake-up after the fast phase.** fast_a ran on the track next to ip_rgcs (4.3 fF) and
   ip_rgcs next to ng (10.6 fF). When fast_a fell, the kick reached ng while SFN still
   conducted: ng stepped -0.22 mV, tia_out and tia_ref moved 1.2 mV together, gout 3.5 mV, and
   wake settled in 1.56 us at tt (schematic 1.34 us). Fix: tracks and spine columns ordered by
   kind of net (now fast_a to ip_rgcs 0.13 fF, ip_rgcs to ng 2.1 fF): 1.48 us.

9. **Two builds of the core at once.** The CI run of commit 84c4d28 (make check now runs the two
   configurations side by side, and the planted faults rd_half_length and rgc_no_ccr each rebuild
   the core in a copy) failed at rd_half_length's build: the kit's PCell library writes a
   fixed-name module (`rfcmim_code_pre.py`) into the temp folder, loads it and deletes it, and a
   second klayout had deleted it first. Fix: each klayout run of `mk/layout.mk` gets a temp
   folder of its own (three rounds of three builds at once in three trees, all built).

10. **Substrate ties of the core's rows.** The sinks, input devices and boosters lie in the middle
   of a substrate ring 48.7 um wide: the middles of M1's and the boosters' rows were 23.33 um from
   the nearest tie (layout/ties.py). The kit's deck passed it, since each device's active touched
   a tie's reach at its ends. Fix: a tie at each end of the three rows, under the rows' thick
   oxide where it sits beside a MOS device: 15.42 um; extracted wiring capacitance unchanged
   (673.1 against 673.2 fF, `signoff extract`).

## Open

- Wake-up is still slower extracted than on the schematic (tt 1.48 against 1.34 us, slow_hot
  1.67 against 1.49 us). At the fast phase's end ng steps +0.086 mV (tt) against +0.003 mV on the
  schematic: the charge dummies SFNd and SFPd were sized on the schematic, and the extracted
  devices (kit model with pre_layout = 0: shorter overlap, no fringe term, which the extraction's
  own couplings replace) no longer cancel the switches' charge as closely. Resizing the dummies
  on the extracted netlist belongs to rgc's circuit.
- Magic gives each charge dummy, whose source and drain are one net, a source area of 9.4 um2
  (ng) and 8.0 um2 (pg), far more than drawn; the extra junction (about 10 fF) is small beside
  C_FN and C_FP.
- The 1-PE peak at fast_hot falls from 16.63 to 16.45 mV extracted (tia_out carries 74 fF of
  wiring beside C_D's 2 pF), 0.45 mV above the window's lower end.
- The rppd bodies' floating pieces appear in the extraction as nets with 1e15 ohm to ground.
- Not checked: antennas, electromigration of the 0.16 um strip straps (M1's units carry 125 uA
  each), mismatch of the extracted core.
