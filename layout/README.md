# Drawn pump pair

The fine and coarse charge pumps, their offset and trim legs and the shared trim decode are drawn as one flat leaf cell, `cp_pair`. The cell is drawn by `layout/cp_pair.py`, a klayout.db script that reads every device name, net and size from `spice/cp_pair.spice`, so the drawing follows the schematic without edits. The script stops with an error on any device it cannot place, on a body that is not vss (nfet) or vcp (pfet), and on a model it has no drawing for.

```
make gds       # build/cp_pair.gds
make layout    # make gds, then signoff run signoff/cp_pair.toml
$PYTHON_EXE layout/cp_pair.py build/cp_pair.gds --png doc/cp_pair_layout.png --verbose
```

`$PYTHON_EXE` must have the klayout module. The kit's KLayout PCells are not installed here, so every device is drawn from layers, following Magic's cifinput rules for recognising it.

## Floorplan

The MIM capacitors sit along the bottom edge and the transistor rows are stacked above them.

- Each capacitor group (one schematic device with its m) shares one met3 bottom plate and one met4 top plate. The tallest group, the coarse XCD in three rows of two 29.85 µm squares, sets the height of the capacitor area. The other groups are stacked in columns of that height.
- Every column has a lane of m4 risers on its right. A group reaches the lane with an m4 tab from its top plate and, one slot further right, an m3 ear of its bottom plate with via3, so the risers of a lower group pass the groups above it.
- A transistor row is a line of diffusion islands on a common baseline. Neighbouring fingers share a strip wherever their nets allow, and the source/drain order of each finger is chosen to make the islands as long as possible.
- Every row is closed by a tap ring: ptaps to vss for nfet rows, and ntaps in the row's own nwell to vcp for pfet rows. The substrate has one ground, vss.
- Every source/drain strip and every gate contact is brought up on its own met2 riser. Rows are packed side by side, in order, into bands. Each band has horizontal met3 tracks, packed so that nets with disjoint spans share a height.
- The script tries block widths in 5 % steps from the narrowest possible and keeps the one that gives the smallest enclosing square.
- A net that reaches more than one band gets one vertical met4 trunk. Ports are met4 trunks that run to the top edge, where they are labelled.

| nets | track (met3) | trunk (met4) |
|---|---|---|
| vss, vcp | 2.0 µm | 2.0 µm |
| cp, cpc, xfine.nx, xfine.px | 1.2 µm | 1.2 µm |
| all others | 0.4 µm | 0.6 µm |

Unmatched switches with l of 0.35 µm or less are drawn with fingers of at most 5 µm, so that no strip of the fine pump's 1 mA switches carries more than 0.25 mA. LVS compares total width only, so this does not change the match.

## Matching

The matched devices keep the schematic's nf fingers of w/nf.

- Offset legs: XMOSbase, XMOS3, XMOS2, XMOS1 and XMOS0 (24, 8, 4, 2 and 1 unit fingers) are interleaved in a mirror-symmetric order built from finger pairs that share a drain. XMOS0 takes the centre, and XMOS1 is split into two single fingers at mirror positions.
- Fine pump: one row of XMPN, XMPD, the legs, XMPD and XMPN, with each reference split equally on both sides.
- Coarse pump: with XMPD and XMPN in 2.36 µm unit fingers, that single row would be about 280 µm long. We draw it as three rows centred on one axis instead. The middle row holds the legs between two quarters of XMPD. The rest of XMPD and XMPN are split over a row above and a row below that mirror each other, so the legs, XMPD and XMPN share one centroid (within one finger pitch when a finger count is odd, as XMPN's 35 are).
- DN sources: XMND is interleaved symmetrically among the fingers of XMDN. The fine pump's single XMND pair takes the centre of its row, and the coarse pump's two pairs sit at mirror positions.

All other devices go to plain rows of their own pump (or of the decode) in netlist order, filled to 60 µm, so a device added to a pump needs no change in the script.

## Results

The figures come from `signoff run signoff/cp_pair.toml --only drc,lvs,pex` on the 108-device netlist. A net's capacitance is the sum of the extracted wiring capacitors on it, to every other net.

| figure | value |
|---|---|
| size | 192.6 x 206.7 µm (39800 µm²) |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 108 devices and 15 ports match |
| wiring capacitance, cp_pair.wiring_fF | 4328 fF |
| up, upb, dn, dnb | 49.7, 44.8, 33.4, 42.2 fF |
| cp, cpc | 88.6, 134.2 fF |

Most of the wiring capacitance sits on nets where it does no harm: vss and vcp (2123 and 1745 fF, of which 817 fF lies between them) and the dump nodes beside their MIM plates (xcoarse.dmp 750 fF and xfine.dmp 441 fF).

## Checks

`signoff run signoff/cp_pair.toml --only drc,lvs,pex` runs the kit's KLayout deck and Magic's full DRC rules, netgen LVS against `spice/cp_pair.spice`, and Magic's capacitance extraction to `build/signoff/cp_pair/netlists/cp_pair.spice`. `signoff extract signoff/cp_pair.toml cp_pair` writes the same netlist to `build/extracted/` in a few seconds.

The planted fault `tests/faults/cp_pair_dn_gate_via.patch` removes the via1 from the first gate contact of the fine pump's XMDN. That finger's gate then floats, and LVS must fail. It applies with `patch -p1` and needs `make gds` before the check.
