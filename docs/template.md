# The sky130_ufsar_rh template

16 met1 tracks high: **5.44 µm**, on the **0.46 µm** site (`sky130_ufsar_rh_site`, tech/site.tlef).
Every number below is a key of the rules dict in tech/template.tcl; the PCell `frame`
(pcells/frame.tcl) draws it in every cell.

```
 y (µm)
 5.68 ┌──────────────────────────────────────────────┐  met1 VGND rail 0.48 (shared with the row above)
 5.44 ├ ─ ─ li1 VGND rail 0.17, mcon at every site centre ─ ─ ┤  cell edge
      │  upper P-well band (NMOS, far from the lower band)   │
 3.84 ├──────────────────────────────────────────────┤  N-well edge
      │  N-well band: PMOS above and below the VPWR rail      │
 2.96 │██████████████ met1 VPWR rail 0.48 ████████████│
 2.72 │                  (centre)                     │
 2.48 │███████████████████████████████████████████████│
      │                                               │
 1.60 ├──────────────────────────────────────────────┤  N-well edge
      │  lower P-well band (NMOS)                     │
 0.00 ├ ─ ─ li1 VGND rail 0.17, mcon at every site centre ─ ─ ┤  cell edge
-0.24 └──────────────────────────────────────────────┘  met1 VGND rail 0.48 (shared with the row below)
```

| item | value | why |
|---|---|---|
| cell height | 5.44 (16 × 0.34) | room for two NMOS bands and one PMOS band; critical NMOS can sit 3.8 µm apart |
| site | 0.46 × 5.44, SYMMETRY X Y | met2 pitch, as the kit's tracks |
| met1 tracks (horizontal) | pitch 0.34, first at y = 0.17 | the kit's met1 track grid |
| met2 tracks (vertical) | pitch 0.46, first at x = 0.23 | pins are reached on these x |
| VGND rails | met1 0.48, centred on y = 0 and y = 5.44; li1 0.17 on the same lines | shared by abutting rows |
| VPWR rail | met1 0.48, centred on y = 2.72 | never on a cell edge |
| N-well | y = 1.60 … 3.84, full cell width | symmetric about 2.72: a flipped row is identical |
| P-well | y < 1.60 and y > 3.84 | NMOS; the substrate (VNB) |
| rail mcons | 0.17 at x = 0.23 + 0.46 k on the VGND lines | a flipped row's mcons land on the same spots (a 0.17 contact never grows) |
| diffusion | ≥ 0.135 from the left/right cell edge | half of difftap.3 |
| pins | met1; x on the 0.46 grid where possible, spanning several 0.34 tracks | router access |

How rows abut: rows sit on the 5.44 pitch. Because the rails (VGND, VPWR, VGND) and the
wells are symmetric about y = 2.72, an MX-flipped row is electrically the same as an
unflipped one; the placer may flip rows freely. Power is not `-followpins` (that alternates
VDD/VSS per row edge): the platform draws met1 VGND stripes on every row edge and VPWR
stripes on every row middle (platform/pdn.tcl).

Cells with taps: `tap_1` (2 sites: an N-tap needs 0.18 N-well on each side) ties the N-well
to VPWR and both P-well bands to VGND. Other cells carry no taps and rely on tap cells
within 15 µm (LU.2/LU.3); a lone cell therefore shows tap faults in Magic's full DRC and
sign-off DRC is done on arrays (tests/cases/arrays/).

Arrangement chosen as recommended; no measured reason to change it yet. The cost is height:
an inverter is 1.38 × 5.44 = 7.51 µm², twice the kit's inv_1 (1.38 × 2.72), because its
upper P-well band is empty. Flip-flops, which use both NMOS bands, recover this.
