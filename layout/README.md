# Drawn cells

Two leaf cells are drawn with klayout.db: the pump pair `cp_pair` and the oscillator core `vco`. `layout/devices.py` reads the netlists and draws single kit devices (MOS rows with their strips, gate contacts and tap rings, high-resistance poly resistors, MIM units and varactors). Each cell's own script places the devices and wires them, reading every device name, net and size from its schematic, so the drawing follows the schematic without edits.

```
make gds       # build/cp_pair.gds and build/vco.gds
make layout    # make gds, then signoff run signoff/cp_pair.toml and signoff/vco.toml
$PYTHON_EXE layout/cp_pair.py build/cp_pair.gds --png doc/cp_pair_layout.png --verbose
$PYTHON_EXE layout/vco.py build/vco.gds --png doc/vco_layout.png
```

`$PYTHON_EXE` must have the klayout module. The kit's KLayout PCells are not installed here, so every device is drawn from layers, following Magic's cifinput rules for recognising it. The reader stops with an error on a model it has no drawing for and on a transistor whose body is not the cell's supply (vss for nfets, vcp for the pair's pfets, vdd for the oscillator's). A transistor's m is drawn as m times its fingers, and a varactor's fingers are given as m, because LVS does not apply the kit's vm.

# Pump pair

The fine and coarse charge pumps, their offset and trim legs and the shared trim decode are drawn as one flat leaf cell, `cp_pair`, by `layout/cp_pair.py` from `spice/cp_pair.spice`. The script stops with an error on any device it cannot place.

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

The figures come from `signoff run signoff/cp_pair.toml --only drc,lvs,pex,faults` on the 108-device netlist, run on the layout drawn through `layout/devices.py` (commit a724ebe), which is identical to the one drawn before the move (XOR of every layer). A net's capacitance is the sum of the extracted wiring capacitors on it, to every other net.

| figure | value |
|---|---|
| size | 302.5 x 247.8 µm (74980 µm²) |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 108 devices and 15 ports match |
| wiring capacitance, cp_pair.wiring_fF | 5268 fF |
| up, upb, dn, dnb | 41.1, 35.9, 51.6, 59.2 fF |
| cp, cpc | 95.7, 126.3 fF |

Most of the wiring capacitance sits on nets where it does no harm: vss and vcp (2615 and 2068 fF, of which 960 fF lies between them) and the dump nodes beside their MIM plates (xcoarse.dmp 778 fF and xfine.dmp 449 fF).

## Checks

`signoff run signoff/cp_pair.toml --only drc,lvs,pex` runs the kit's KLayout deck and Magic's full DRC rules, netgen LVS against `spice/cp_pair.spice`, and Magic's capacitance extraction to `build/signoff/cp_pair/netlists/cp_pair.spice`. `signoff extract signoff/cp_pair.toml cp_pair` writes the same netlist to `build/extracted/` in a few seconds.

The planted fault `tests/faults/cp_pair_dn_gate_via.patch` removes the via1 from the first gate contact of the fine pump's XMDN, in the row drawing of `layout/devices.py`. That finger's gate then floats, and LVS must fail. It applies with `patch -p1` and needs `make gds` before the check.

# Oscillator core

The oscillator's core is the flat leaf cell `vco`, drawn by `layout/vco.py` from `spice/vco.spice`. The coil stays a pi model outside the cell (at outp, outn and ct), and the buffer stays a schematic. The script finds the repeated parts by name: a bank bit by its switch xswK with xcbK, xpdK and xruK, a fine slice by xvfkp with xvvk and xrfk, a coarse slice by xvckp with xvwk and xrck, the fixed capacitors as the MIMs between outp and outn, and the ladder as xlad*. A slice added in the same pattern, or a new size, needs no edit. The script stops on a device it cannot place, and on an n-side device that is not the mirror twin of its p-side device (same model and sizes, nets with p and n swapped).

![vco layout](../doc/vco_layout.png)

For the layout the schematic lost its two 30 fF wire-load estimates (cwirep, cwiren), the varactors give their fingers as m instead of vm, and xcfix2 has its top plate on outn, so that one fixed unit's bottom plate sits on each side.

## Floorplan

The cell is mirrored about the tank's axis at x = 0. Every p-side device is drawn on the left, and its n twin is the mirror image on the right with the tank nets swapped. The rows are, from the top edge down: the cross-coupled pair, the bank bits 3 to 0, the seven fine slices, the coarse slices, the fixed capacitors, the bias ladder, the gate filter and six tail rows.

- A slice row holds the p-side MIM at the left edge and its devices beside it, towards the axis: the varactor and its bias resistor, or the bias resistor and the pulldown of a bank bit. Each bank switch straddles the axis between its own two capacitors.
- Each tank MIM is centred on the met3 track of its bottom-plate node, which runs into the plate. The MIMs line up on their inner edge.
- outp runs on a 4 µm met5 spine over the inner 4 µm of the left MIM column, with via4 onto every top plate, and outn is its mirror image. The spines end at the top edge, where the coil connects. The pair's outp and outn tracks rise to them through met4 beside the column.
- The via3 of a tank MIM keep out of the spine's strip, because Magic clips a via3 that a via4 overlaps and then reports it as too narrow.
- xcfix1 (top plate outp) and xcfix2 (top plate outn) share a row. Each bottom plate runs on a 3 µm met3 track to the far side, where it rises into the other capacitor's top plate through a met4 tab.
- Every terminal rises on met2 to a met3 track above its row, packed as in the pump pair. Nets that reach more than one row, and every port but outp and outn, run on met4 trunks in one bundle on the axis up to the top edge, where the ports are labelled.
- The tail's 600 fingers (w = 5 µm, l = 1 µm) and the diode's two are drawn in six rows of 100 fingers, as wide as the tank, with the diode's fingers in the middle of the middle row. Each row has its own nwell and ntap ring to vdd. vdd and ct run on met3 over the diffusion and pgate along the gate contacts, so a row is only 7.4 µm high.
- xrgate (l = 950 µm) is 38 upright pieces of 25 µm in series, joined on met1 at alternate ends. LVS merges them, and the extracted netlist keeps them as 38 resistors. xcgate and xcct sit outside the trunk bundle in the same row.
- Each varactor is one n+ tap in its own nwell, crossed by its m gates, which are contacted at both ends. A varactor's nwell carries only vtune_f or vtune_c.
- The substrate has one ground, vss, through the ptap rings of the nfet rows.

| nets | track (met3) | trunk or spine |
|---|---|---|
| outp, outn | 2.0 µm | 4.0 µm met5 |
| bank, fine and coarse nodes | 1.0 µm | none |
| vdd, vss, ct | 1.2 µm | 2.0 µm met4 |
| fixed capacitors' bottom plates | 3.0 µm | none |
| all others | 0.4 µm | 0.6 µm met4 |

## Matching

- Pair: xnp and xnn are drawn in units of two fingers that share a drain. Going out from the axis, the p half takes the units in the order ABBA ABBA and the n half is its mirror image with the devices swapped, so both devices have their centroid on the axis.
- Bank switch: two islands, the left one starting and ending with a bankp strip and the right one its mirror image with bankn, so both nodes have the same strips.
- In the pair and bank rows the twin tank tracks span the same middle of the row and cannot share a height. They are stacked between two vss tracks, so each has the same neighbours as its twin. Before the guard, outn had 19.6 fF more than outp.
- In a bank row every node riser climbs to the upper node track, vias only at its own, so bankp and bankn have the same met2. With risers of their own lengths, bankn3 had 11.5 fF more than bankp3. The pair's risers stay short, because extending them added 23.6 fF between outp and outn.

## Results

The figures come from `signoff run signoff/vco.toml --only drc,lvs,pex,faults` on the 108-device netlist (commit 3c55a79). A net's capacitance is the sum of the extracted wiring capacitors on it, to every other net.

| figure | value |
|---|---|
| size | 182.0 x 345.9 µm (62950 µm²) |
| DRC, KLayout deck | no violation |
| DRC, Magic full rules | 112 licon.16 marks, one on each varactor gate (see Checks) |
| LVS | 108 devices and 14 ports match |
| wiring capacitance, vco.wiring_fF | 4618 fF |
| outp, outn | 418.0, 416.9 fF |
| ct | 1159 fF |
| vtune_f, vtune_c | 225.9, 218.0 fF |
| bankp3, bankn3 | 146.4, 146.4 fF |

Of outp's 418 fF, 127 fF lie between outp and outn, 107 fF go to vss and 174 fF to the bottom plates of its own bank, fine and coarse MIMs. The MIM parts, including about 63 fF of the outp to outn figure over the two fixed capacitors, are Magic's met3 to met4 overlap over each capm (0.0875 fF/µm², about 4.4 % of the MIM). They add to every tank capacitor in proportion and are trimmed out with the fixed capacitors. Most of ct's capacitance lies inside the tail rows, to vdd (633 fF) and pgate (295 fF), where it does no harm.

outp and outn differ by 1.1 fF, and every bank, fine and coarse node is within 0.5 fF of its twin.

## Checks

`signoff run signoff/vco.toml --only drc,lvs,pex,faults` runs both DRC decks, netgen LVS against `spice/vco.spice`, Magic's capacitance extraction and the planted fault in about 25 s. `signoff extract signoff/vco.toml vco` writes the netlist to `build/extracted/` in 6 s.

Magic's full rules mark the gate region of every cap_var_lvt as a tap without a contact (licon.16). The varactor that the kit's own Magic generator draws is marked the same way, and the KLayout deck passes, so the row `vco:drc:vco/licon.16` stands in `signoff/pending` with a reason starting with "tool:".

The planted fault `tests/faults/vco_bank_gate_via.patch` removes the via1 from the first gate contact of bank switch xsw0, in the row drawing of `layout/devices.py`. That finger's gate then floats, and LVS must fail (two more nfets and two more nets in the layout). It applies with `patch -p1` and needs `make gds` before the check.
