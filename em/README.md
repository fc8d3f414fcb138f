# Field solution of the port inductor

`make em` solves the drawn spiral (cell `port_inductor` of `build/gds/port_inductor.gds`) with Palace at 0.5, 1.5 and 2.5 GHz and writes `em/port_inductor_em.tsv`, which checks/inductor_model.py holds the model to. It runs outside CI, because it needs about 7 GiB and seven minutes on four cores. The target builds its own virtual environment under `build/em/venv` (palace-solver and gmsh from PyPI, with the system packages of `$PYTHON_EXE` for klayout) and its runs under `build/em/palace`.

## The model

`palace_model.py` reads the metals from the GDS and the stack from the kit at run time: the heights of TopMetal2, TopVia2, TopMetal1 and Metal1 from the KLayout 2.5D stack (`sg13g2_beol.lyd25`), and the dielectrics, sheet resistances and the TopVia2 resistance from the kit's ITF file (`sg13g2_typ.itf`). The ITF is placed so that its TopMetal2 sits where the 2.5D stack puts it, and the run stops if TopMetal1 or the via then disagree by more than 10 nm. The substrate's 50 ohm cm is the target of RSBLK in the SG13G2 Process Specification, section 2.13, and is set in the Makefile.

| Region | z (um) | Material |
| --- | --- | --- |
| air | 14.63 to 164.63 | er 1 |
| dielectric around TopMetal2 | 11.23 to 14.63 | er 4.39, the thickness-weighted mean of the ITF layers there (two oxTopMetal2, nitTop) |
| dielectric below TopMetal2 | -0.40 to 11.23 | er 4.18, the series mean of the ITF layers from Trench to oxTopMetal1 |
| silicon | -150.40 to -0.40 | er 11.9, 2 S/m |
| TopMetal2 | 11.23 to 14.23 | 3.03e7 S/m (0.011 ohm/sq over 3 um) |
| TopVia2 | 8.43 to 11.23 | each via group is one block with the conductance of its vias in parallel (1.1 ohm each) |
| TopMetal1 | 6.43 to 8.43 | 2.78e7 S/m (0.018 ohm/sq over 2 um) |
| tie ring | -0.40 to 1.46 | one conducting block, see below |

The two dielectric means differ on purpose: below the spiral the field is vertical, so the layers act in series, while between the turns it runs sideways through all of them. Merging the thin layers keeps the mesh from resolving a 0.04 um nitride over the whole box.

Metals are meshed volumes with their conductivity, so skin and proximity effects come out of the solution. Second-order elements are used, with 3 um elements at every metal surface, 1 um at the port faces, growing to 50 um at 100 um from the metal.

## Ports and boundaries

The ngspice check repeats exactly this arrangement on the model.

| Item | What it is |
| --- | --- |
| port plane | the plane y = y_port through the middle of the tie ring's bottom side (y = -87.9 um on the current drawing). Leads that end short of it, by at most 5 um, are carried on to it in TopMetal2 at their pin width (each lead 1.3 um on the current drawing), as the trunk will carry them in the block |
| one-port | one 50 ohm lumped port across the gap between the two leads in the port plane, over the TopMetal2 thickness, from LA to LB. Series L and R come from its Z = R + jwL |
| two-port | one 50 ohm lumped port under each lead in the port plane, from the lead's bottom face down to the top of the ring. Each end's shunt is Y11 + Y12 (Y22 + Y12) read as a parallel C and R |
| tie ring | the drawn Metal1 ring, closed as drawn, widened about its middle to 3 um so that the mesh need not resolve 0.6 um, with the conductance per length of the drawn Metal1 and Activ strips in parallel. It stands on the silicon, so it is the substrate contact. It is a conductor, not a perfect ground: in the one-port run it floats, and in the two-port run it is the return of both ports |
| silicon bottom and outer faces | insulating (Palace's PMC). The ring is the only way back from the silicon, so the model's sub node is the ring, and there is no backside ground |
| box | 60 um beyond the ring on every side, 150 um of silicon below and 150 um of air above |

In ngspice this means: for the series figures, a port across la and lb with sub floating; for the shunt figures, a port from la and one from lb, each against sub as ground.

The ring segment between the two port feet carries the two-port's series current, so the two-port's own series branch (-1/Y12) holds about 1.5 ohm of ring and is not used. Because the ring is a closed loop round the spiral, it also carries an induced current. With the drawn 0.6 um ring this costs little. On a spiral of w 10, s 2.1 and d 90 um, two turns, an earlier sizing's, the one-port run with a 10 um gap cut in the ring's top side (`--ring-cut-um 10`, not part of `make em`) gave 0.7042, 0.6937 and 0.6865 nH and 1.1589, 1.3138 and 1.4760 ohm, against 0.7041, 0.6935 and 0.6861 nH and 1.1606, 1.3283 and 1.5153 ohm with the ring closed. It was not run on the present spiral.

## Solver

The driven solver uses GMRES with the geometric multigrid of Palace (order 2 on order 1), a relative tolerance of 1e-8, and a sparse direct coarse solve. The coarse solve must use the complex matrix (`ComplexCoarseSolve`), because at 2.5 GHz the silicon's conduction and displacement currents are of one size and the real approximation stalls. The coarse solve uses METIS ordering. In the run below every solve reached the tolerance in 11 to 13 iterations, and `palace_run.py` fails the run if a solver reports that it did not converge, if Palace exits with an error, or if the four ranks together pass 10 GB.

`palace_table.py` writes the table from each run's `postpro/port-S.csv` through a `.partial` file. A missing, truncated or garbled output, a missing frequency, a two-port whose S12 and S21 differ by more than 1e-4, or a negative L, R, C or conductance fails it, and the table in the repository is left as it was.

## Result

`make em` on the build of commit 06b78f0, the block's spiral (w 8, s 2.1, d 75 um, two turns), 74027 tetrahedra, 471352 unknowns, Palace v0.18.1, 4 ranks:

| GHz | L (nH) | R (ohm) | Q | C at LA (fF) | R at LA (ohm) | C at LB (fF) | R at LB (ohm) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.5 | 0.5819 | 1.257 | 1.46 | 19.90 | 81310 | 19.69 | 109280 |
| 1.5 | 0.5757 | 1.383 | 3.92 | 15.08 | 21520 | 15.65 | 23270 |
| 2.5 | 0.5699 | 1.543 | 5.80 | 13.13 | 16300 | 13.66 | 16850 |

| Run | Wall time | Largest rank | Four ranks together |
| --- | --- | --- | --- |
| one-port | 116 s | 1.8 GiB | 6.3 GiB |
| two-port | 310 s | 1.8 GiB | 6.6 GiB |

The whole `make em` took 7 min 18 s, its venv built afresh included. Memory is the peak of the ranks' summed proportional set size, sampled every half second, because `/usr/bin/time -v` reports only the largest process. doc/port_inductor.md holds the model to this table.
