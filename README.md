# sky130_ufsar_rh

A small SKY130 standard-cell library of radiation-hardened retention sequentials and
power-gating cells, on its own 16-track template (5.44 µm high, 0.46 µm site, met1 rails:
docs/template.md). This first stage carries the row cells through every sign-off step.

```
make          # builds every view of every cell into build/ and installs lef/ lib/ verilog/
make check    # builds the views and the routed test block (make block), runs every test;
              # ends with "N passed, N failed"
```

Needs: magic 8.3, netgen, klayout (+ Python module, `PYTHON_EXE`), xschem 3.4, ngspice,
iverilog, yosys, openroad/sta, ORFS in `FLOW_HOME`, and the sky130A kit in `PDK_ROOT`
(`PDK=sky130A`). A missing or unknown kit makes the tests say `nokit` and fail.

| folder | what |
|---|---|
| tech/ | the template and rules as one Tcl dict (template.tcl), the SITE (site.tlef) |
| pcells/ | Magic Tcl PCells: nfet/pfet (mos.tcl), ptap/ntap (tap.tcl), mcon/polycon (via.tcl), the row frame |
| cells/<cell>/ | the cell's layout Tcl and its xschem schematic, side by side |
| char/ | ngspice benches, Liberty and Verilog writers |
| lef/ lib/ verilog/ | committed views, written by `make`, never by hand |
| platform/ | ORFS platform for the SITE |
| block/ | a routed test block |
| scripts/ | build and sign-off helpers (Magic, netgen, KLayout) |
| tests/ | numbered tests (0x kit and PCells, 1x cell DRC/LVS, 2x views, 3x simulation, 4x block, 5x uniqueness); tests/cases/ our inputs, tests/unmet.tsv figures not yet met |

Cells: `sky130_ufsar_rh__inv_1`, `__tap_1`, `__fill_1`, `__fill_2`.
Corners: `tt_025C_1v80`, `ss_n40C_1v60`.
