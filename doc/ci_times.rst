CI times
========

.ci/run prints the wall time of each stage of ``make check``. The table holds the times of one run of .ci/run on a fresh clone of commit 741bc62, on 2026-12-20, once with all eight cores of the build machine and once under ``taskset -c 0,1``. The machine was shared with other characterisation and layout runs at a load average of 2 to 5, so both columns read high. The budget for the whole run is 60 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores
     - 2 cores
   * - layout
     - physical cells, twins, LEF and CDL of every cell
     - 6 s
     - 6 s
   * - liberty
     - ``signoff extract`` of the six SBL cells, then 777 characterisation decks at tt and ss, 22 of them the max_capacitance steps of the cascade bench
     - 162 s
     - 598 s
   * - block
     - test block netlist, place and route, GDS, the capacitance extraction of the cascade_load bench and the kit netlists of the compare bench
     - 9 s
     - 9 s
   * - tests
     - ``tclsh tests/all.tcl``
     - 51 s
     - 63 s
   * - signoff
     - ``signoff run signoff/sbl.toml``, whole, with the cascade, cascade_header, cascade_load, cascade_source_only, energy, compare and sleep benches
     - 114 s
     - 267 s
   * - Total
     -
     - 342 s
     - 943 s

Commands: ``.ci/run`` and ``taskset -c 0,1 .ci/run``, each in a new clone. OpenROAD runs on one thread, so the block stage does not depend on the core count. The longest characterisation decks are the max_capacitance steps, about 20 s each on eight cores, since each holds a cascade for every SBL cell (doc/liberty_model.rst, section Runs of the gates). The tests stage runs every test once, since no test is a listed miss. The frequency sweep of the kit comparison (signoff/sweep.toml, about 5 min on eight cores) is not part of CI.
