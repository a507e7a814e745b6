# CI time

CI runs `bash .ci/run`, which installs the packages and then runs `make test`. The table gives the measured wall time of each step of `make test` in a fresh clone, on a machine with 8 cores, once with all 8 cores and once held to 2 cores with `taskset -c 0,1`. The 2-core figures therefore come from the same processors and memory; a machine that has only 2 cores may differ. The package step is left out because its time depends on what the machine already holds (3.8 s in one run on this machine, where every package was already installed).

## Release R1, first issue (central cells)

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 27.2 | 34.3 |
| cells, GDS and LEF | `make layouts` | 0.5 | 0.6 |
| extraction | `make extract` | 1.7 | 1.5 |
| whole sign-off run with two faults | `signoff run signoff/avdyn.toml` | 73.7 | 83.1 |
| total | | 103.1 | 119.5 |

Most of the sign-off run is the two faults (65 s on 8 cores, 66 s on 2 cores). The router fault configures and compiles a fresh CMake tree inside the copy that `signoff` makes, and each fault runs the drawn checks again. DRC and abutment take 8 s each on 8 cores and 14 to 17 s on 2 cores. The C++ build is bound by a few large translation units (Boost.JSON and Boost.Graph), so it gains little from more cores.

A second `make test` in the same clone took 40.2 s on 8 cores, because the faults then took 22 s. The fresh-clone figures above are the ones that CI sees.

The 60-minute limit leaves ample room at this stage. Characterisation, the routed block and the DCO testbench add the largest steps in later issues.
