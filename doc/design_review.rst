Design review findings
======================

The findings R1 to R7 came from a study of the gomatt architecture before any design work, from the requirements and that document alone, with single-device ngspice runs at the sign-off corners and small lumped models of the cascade. A second reading of the architecture added the cases numbered S1 and up, and the review of the port-inductor change the findings T1 to T3, and the review of the finished tile, the crossing study and the datasheet the findings U1 to U5. This table holds each finding, its fix and what covers it. Where the covering part is not built yet, the table says so and the matching row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A series switch at a quarter of its fingers raises the bypass resistance only from about 13 to 38 ohm, because each switch sits in parallel with its pad's series path (5.8 to 153.8 ohm). The loss reaches about 3.0 dB at tt and 3.6 dB at ss, inside the 5 dB row.
     - high
     - The loss entry stays as a listed miss with this arithmetic. A second entry on state error catches the patch (code 31 moves about -1.7 dB at tt). The tool honours a sizing override and writes every output.
     - The tool's override test (cli-override-honoured), which writes every output and prints the broken budget, and the fault entries quarter_width_series_loss and quarter_width_series_error in ``signoff/step_attenuator.toml``. Both apply one patch that scales every series switch to a quarter of its fingers through the design file's override and rebuild the sizing, the netlist, the stage schematics and the stages. On this sizing the loss entry catches the patch after all: the schematic reaches 5.37 dB at slow_hot (``signoff run``, faults check), against 3.01 dB without it, because the chosen series switches are much narrower than the 210 um of the review's arithmetic. The error entry stays in ``signoff/pending`` while spec:state_error fails on the schematic without the fault.
   * - R2
     - Every bypassed stage loses its own bypass loss with the same sign, so with ideal pads code 31 sits near -1.3 dB at tt and -2.0 dB at ss and 125 C.
     - high
     - Each pad is sized for its step plus its own bypass loss. The tool evaluates all 32 codes at the three corners and the crossings, sets K_SW for each bit, and holds the worst corner to 1.5 dB less a mismatch allowance.
     - The sizing report, whose state error is predicted over all 32 codes at the eight budget corners, with the nominal loss of each code taken as the sum of its set bits. The tool also centres each bit's step over the corners, because sizing at tt alone left a crossing at 1.65 dB. The mismatch allowance is 0.1 dB since the first 40-sample Monte Carlo on the schematic. In the sizing of this commit (``make sizing``, doc/sizing.md) the worst prediction is 1.13 dB at fast_fet_wcs_cold, within its 1.4 dB budget. On the extracted block ``signoff run`` gives 0.82, 0.38 and 0.99 dB at typical, slow_hot and fast_cold and 0.77 to 0.89 dB over the 40 mismatch samples, and the crossing study (doc/crossings.md) at most 1.21 dB, at fast_fet_wcs_cold.
   * - R3
     - On series switches load the line from both terminals (0.53 fF/um at tt, 0.60 fF/um at ss), so five 210 um switches alone take about 0.6 pF, and with shunt drains and rppd bodies the total at ss is 0.82 pF before wiring. Return loss at 2.5 GHz falls to about 10 dB.
     - high
     - The tool counts on series switches, off shunt drains, rppd bodies and a 0.1 pF extraction allowance, holds the total under 0.8 pF at ss, and gives each stage its own series width.
     - The sizing report's capacitance inventory, with the extracted switch_array's layout factors and the stages' own wiring (about 17 fF and 0.45 ohm of trunk at each port, from ``make stage-extracted``). With the port inductors the line's capacitance is held under the ceiling of the inductor ladder instead of the 0.8 pF budget (finding T1): 1.162 pF at slow_hot against 1.53 pF in the sizing of this commit (doc/sizing.md). The tool's test choose-inventory-hand holds the inventory's arithmetic to a hand sum on a small made-up stage (0.142 pF). On the extracted block ``signoff run`` gives an input and output return loss of 10.65 and 10.71 dB at slow_hot, and the crossing study at least 10.45 dB, at slow_hot_low.
   * - R4
     - Fingers drawn apart, each with its own source and drain ends, give about 0.72 fF/um off, and the reference-state return loss falls to 9.3 dB.
     - medium
     - switch_finger tiles by mirroring so that neighbouring fingers share one diffusion. An extracted finger array is compared with the schematic of the same width.
     - The cells switch_finger and switch_array, and the extracted-versus-schematic table in the switch finger report, extracted with parasitics "rc". The tool's fit is held within 5% of the schematic array, and the tool's layout factors (on-resistance and the three capacitances) within 3% of the extracted array's ratios, by the tool's tests.
   * - R5
     - A pi 16 dB stage has two shunt arms. Cutting the rf_out-side arm leaves the worst input return loss at 11 to 13 dB, so an input-match fault would not be caught.
     - medium
     - The patch cuts the rf_in-side arm, found by net name, and a further entry cuts the rf_out-side arm against output return loss when the pad has two arms.
     - Fault entry open_shunt_16db_lvs, whose patch skips the rf_in-side arm of the 16 dB stage by its net in the pi shell and is caught by lvs of stage_16db (``signoff run``). The entries open_shunt_16db_match and open_shunt_16db_output set the override open_arm a, then open_arm b, for the 16 dB stage, so the sizing, the netlist, the stage schematics and the stages all lack that arm and the stage still passes lvs. Until the top cell exists they run on the schematic, where the input return loss falls to 3.92 dB and the output return loss to 3.90 dB at slow_hot, against 10.91 and 10.88 dB without the fault (``signoff run``, faults check). Both are caught. The tool's tests hold the model of a pi with one arm left out to a hand calculation of the ideal pad without that arm.
   * - R6
     - With enable low every switch is off, and the pads' series resistors (about 250 ohm) stay in line, so the transmission is about -11 dB and the line is not isolated.
     - low
     - No isolation is claimed. The datasheet states the enable-low transmission.
     - The sparam bench prints enable_low_transmission_db, and doc/datasheet.md (section Enable low) states it at each corner from the signoff run: -12.27, -12.87 and -11.70 dB at typical, slow_hot and fast_cold.
   * - R7
     - A 0 dB or negative bit passes through the pad formulas, because Tcl's floating division by zero gives Inf.
     - low
     - The tool rejects non-numeric, non-finite and non-positive losses and values that the rppd units cannot build, with an error naming the bit, and writes nothing.
     - tcltest cases 0, -1, abc, Inf, NaN and one 0.01 dB step past the largest buildable bridged-T loss.
   * - S1
     - Every shunt arm returns through one vss, so an inductance shared by input and output adds straight to Z21 in code 31. The ideal cascade has Z21 = 100/(K - 1/K) = 2.82 ohm at 31 dB. At 2.5 GHz, 0.1 nH adds j1.57 ohm, so \|Z21\| = 3.23 ohm and code 31 loses 1.17 dB. 0.2 nH gives 3.5 dB.
     - high
     - The block's VSS is a solid plane between ground pins at both ends, and the common return inductance from the shunt arms to the port grounds is held under 50 pH, which the datasheet states as the largest allowed. The crossing study adds the return inductance to the trunk sensitivity case and holds code 31 within 1.5 dB.
     - ``benches/vss_return_study.sp`` on ideal pads (table below). The drawn plane's estimate is 42.5 pH at its worst arm (``doc/return_inductance.md``, ``make return-inductance``). The plane's resistance does the same as its inductance: a first plane of Metal1 to Metal3 without cuts left code 31 4.7 dB short on the extracted block, and the plane on every metal brought the extracted state error within the row (``doc/layout.md``). The crossing study (doc/crossings.md) puts the plane's 42.5 pH, then 70, 85 and 100 pH, in series with the extracted block's vss at typical and slow_hot. The state error is 1.18 and 0.75 dB at 42.5 pH and 1.42 and 1.15 dB at 70 pH at typical and slow_hot, and typical misses the row at 85 pH (1.503 dB) and 100 pH (1.514 dB), so of the inductances run the block holds the row up to 70 pH. The fast corners were not run with a return inductance.
   * - T1
     - Port inductors raise the top-of-band state error at fast_cold, because matching code 0 at 2.5 GHz uncovers part of the code-31 error, and the return loss stops improving past the inductance where the line's resistance sets it. A pick by least bypass loss with capacitance only a report figure would drive every switch to its widest.
     - high
     - The tool takes the smallest inductance of a grid of drawable spirals that reaches the return loss level set by the line's resistance, judges return loss by the cascade with its inductors and the state error at both band edges and every budget corner, holds the line's capacitance under the ladder's ceiling for the chosen inductance, and weighs bypass loss against state error through the search's least margin.
     - The tool's tests of the pick (port.test: port-pick-forward and port-pick-backward give the same spiral with the grid in both orders, port-pick-none, port-pick-ceiling) and of the cascade with its inductors (port-cascade, and inductor-abcd-ngspice against ngspice on the model file). In the sizing of this commit (``make sizing``, doc/sizing.md, section Port inductors) the tool took 0.587 nH (two turns, w 8, d 75 um), the smallest of the grid, because with slow_hot_low among the budget corners every spiral's worst return loss is set there by the line's resistance. On the extracted block with the inductors (``signoff run``) the state error is 0.99 dB at fast_cold, within the 1.5 dB row.
   * - T2
     - The open-R_P return-loss entries could not be caught: the block with inductors is extracted by our own script, signoff refuses an own netlist that does not match the schematic, and a build that does not rerun the script leaves a stale netlist.
     - high
     - The return-loss entries open the arm in netlist and layout together through the sizing override, every fault build reruns the own-netlist script (``make layout`` writes it), and only open_shunt_16db_lvs patches the layout alone.
     - The fault entries open_shunt_16db_match and open_shunt_16db_output, tried on the block with inductors in ``signoff run`` (faults check): both are caught, so their pending rows are gone. open_shunt_16db_lvs, narrow_resistor_spacing and the quarter-width entries are caught on the same run.
   * - T3
     - The area budget left out the spirals; with two-turn spirals and 30 um clearances in line with the trunk the box reaches the 0.2 mm2 row near 1.1 nH.
     - medium
     - The tool computes the top cell's box with each spiral's marker and clearance for every spiral of its grid and drops any that leaves under 20% margin to the area row; the top cell keeps the spirals in line with the stage row, each room shrunk to its marker.
     - The tool's tests port-area-past and port-area-under (a spiral 0.01 um past the margin is dropped, 0.01 um inside is kept) and port-box-hand, port-box-lifted (the box by hand). spec:area on the block with inductors is 0.1331 mm2 (``signoff run``), within the tool's box of 0.1358 mm2 for the chosen spiral (doc/sizing.md).

   * - U1
     - The block cannot pass the kit's density rules on its own. They are global over the cell's outline, the kit's fill patterns cover at most about 46% of what they fill, and the spiral zones take about half of the box. A kit fill run on a copy reached Activ 14.6%, GatPoly 8.6% and Metal1 28.6%, and eight global rules failed.
     - high
     - The block is not a finished tile and runs no density check. It draws a fill keep-out over its whole outline, and the datasheet states the keep-out's area and what it asks of the chip's density elsewhere.
     - The nofill markers over the block's outline, 133,438 um2, drawn by ``layout/keepout.py`` and held by ``make fill-keepout`` (``checks/fill_keepout.py``). signoff runs no density rule on the block (density is off in ``signoff/step_attenuator.toml``). doc/datasheet.md (section Area and fill) states the keep-out's area and, for each fillable layer, the block's drawn density against the kit's global minimum and the fill that the chip must place elsewhere.
   * - U2
     - The kit's filler fills only inside a seal ring, so on the built block it wrote no fill shape and reported no error.
     - medium
     - The block draws no fill of its own, so no filler runs in the build.
     - Nothing runs. It is noted so that no later step relies on the kit's filler for a block.
   * - U3
     - Magic reads the fill layers as types of their own without capacitance rules, so fill inside the block would load the trunk, the stages and the spirals while no row sees it (0.9294 pF extracted without fill, 0.9292 pF with it).
     - medium
     - The keep-out covers the whole outline on every fillable layer, not only the spirals and the trunk.
     - The nofill markers on all nine fillable layers over the whole outline (``make fill-keepout``), and the LEF's obstructions over the outline on every routing metal (``make lef``, signoff's lef check). Magic reads the markers themselves as obstruction types that shield the metal above them from the substrate, so ``layout/own_extracted.py`` leaves them out of its extraction.
   * - U4
     - No corner ran slow transistors at low supply. The on-resistance of sg13_lv_nmos at ss and 125 C is about 18% higher at 1.08 V than at 1.2 V, the worst return loss is set at 0.5 GHz by the series resistance, and settling is slowest there too.
     - high
     - slow_hot_low (ss, worst-case resistors, 125 C, 1.08 V) joins the tool's budget corners and the crossing study, and the p1db and settle benches run there.
     - slow_hot_low is one of the design file's budget corners, swept by ``make sizing``, and sets the worst predicted insertion loss and both return losses in doc/sizing.md (4.12, 10.58 and 10.57 dB). The crossing study (doc/crossings.md, ``make crossings``) ran the sparam, supply, p1db and settle benches there on the extracted block: insertion loss 4.15 dB, input and output return loss 10.45 and 10.56 dB, input P1dB 8.52 dBm and settling 21.33 ns, the worst corner of each of these rows and within every limit. The return loss there is worst at 2.5 GHz, not at 0.5 GHz.
   * - U5
     - Spirals above or below the stage row do not shrink the box. With each spiral's 30 um clearance inside the outline, one above and one below give 0.248 mm2, against 0.166 to 0.178 mm2 side by side and about 0.16 mm2 in line.
     - medium
     - The spirals stay in line with their rooms shrunk to match, the tool's box includes the clearance, and three-turn spirals are on the grid.
     - The tool's tests port-area-past and port-area-under (a spiral 0.01 um past the area margin is dropped, 0.01 um inside is kept) and port-box-hand (the box with each spiral's clearance, by hand). The grid of ``design/step_attenuator.tcl`` holds three-turn spirals, listed with their box in doc/sizing.md (section Port inductors). spec:area of the block is 0.1331 mm2 (``signoff run``).


Return inductance study
-----------------------

``ngspice -b benches/vss_return_study.sp`` places the five ideal bridged-T pads of 1 to 16 dB in code 31 between 50 ohm ports, with every shunt arm returning through one inductor to the ports' ground. The hand figure at 2.5 GHz is 20 log10(\|2.82 + j2 pi f L\| / 2.82).

.. list-table::
   :header-rows: 1

   * - Return inductance
     - Code 31 error at 0.5 GHz
     - at 1.5 GHz
     - at 2.5 GHz
     - hand figure at 2.5 GHz
   * - 25 pH
     - -0.003 dB
     - -0.03 dB
     - -0.08 dB
     - -0.08 dB
   * - 50 pH
     - -0.01 dB
     - -0.12 dB
     - -0.32 dB
     - -0.32 dB
   * - 100 pH
     - -0.05 dB
     - -0.46 dB
     - -1.17 dB
     - -1.17 dB
   * - 200 pH
     - -0.21 dB
     - -1.60 dB
     - -3.49 dB
     - -3.50 dB

The estimate of 1 nH per mm of trunk (gomatt architecture, section Layout) gives 50 pH for only 50 um of shared narrow path, so the return must be a wide plane rather than a routed wire.
