# SEU report: sky130_ufsar_rh__bcdmr_1 and sky130_fd_sc_hd__dfxtp_1

Written by tests/36_bcdmr_seu.py (strike spec tests/cases/seu.txt); the test
compares the tables below with a fresh run: BCDMR verdicts equal, dfxtp_1 Qcrit
within 10 %. Generated from: extraction.

Strike: double exponential, tau_r 5 ps, tau_f 50 ps; T_SET 1 ns; period 5 ns;
10 strike times per period (both clock edges); current out of and into the node;
D = 0 and D = 1; Q load 5 fF.

## sky130_fd_sc_hd__dfxtp_1: critical charge (fC)

Smallest charge that flips Q (log bisection 0.1 fC - 1 pC, 10 steps; over every
strike time, polarity and data value).

| node | role | tt_025C_1v80 | ss_n40C_1v60 |
|---|---|---|---|
| a_1059_315# | slave, inverter output | 21.29 | 16.4 |
| a_466_413# | master, latch node | 5.777 | 4.411 |
| a_634_159# | master, inverter output | 15.26 | 12.98 |
| a_891_413# | slave, latch node | 6.378 | 4.826 |

## sky130_ufsar_rh__bcdmr_1: Q flips

Every storage node, both polarities, both data values, charges 1, 10, 100, 1000 fC.

| node | component | tt_025C_1v80 | ss_n40C_1v60 |
|---|---|---|---|
| m0a | ML0 | no flip up to 1 pC | no flip up to 1 pC |
| m0b | ML0 | no flip up to 1 pC | no flip up to 1 pC |
| m1a | ML1 | no flip up to 1 pC | no flip up to 1 pC |
| m1b | ML1 | no flip up to 1 pC | no flip up to 1 pC |
| km0 | KM | no flip up to 1 pC | no flip up to 1 pC |
| km1 | KM | no flip up to 1 pC | no flip up to 1 pC |
| s0a | SL0 | no flip up to 1 pC | no flip up to 1 pC |
| s0b | SL0 | no flip up to 1 pC | no flip up to 1 pC |
| s1a | SL1 | no flip up to 1 pC | no flip up to 1 pC |
| s1b | SL1 | no flip up to 1 pC | no flip up to 1 pC |
| ks0 | KS | no flip up to 1 pC | no flip up to 1 pC |
| ks1 | KS | no flip up to 1 pC | no flip up to 1 pC |
