CI times
========

.ci/run prints the wall time of each stage of ``make check``. The table holds the times of one run of .ci/run on a fresh clone of commit 245433c, on 2026-12-20, once with all eight cores of the build machine and once under ``taskset -c 0,1``. The budget for the whole run is 60 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores
     - 2 cores
   * - layout
     - physical cells, twin, LEF and CDL of every cell
     - 4 s
     - 5 s
   * - liberty
     - ``signoff extract`` of the buffer pair, then 172 characterisation decks at tt and ss, 22 of them the max_capacitance steps of the cascade bench
     - 19 s
     - 63 s
   * - block
     - test block netlist, place and route, GDS, and the capacitance extraction of the cascade_load bench
     - 7 s
     - 6 s
   * - tests
     - ``tclsh tests/all.tcl``
     - 21 s
     - 20 s
   * - signoff
     - ``signoff run signoff/sbl.toml``, whole, with the cascade, cascade_header, cascade_load, cascade_source_only, energy, compare and sleep benches
     - 13 s
     - 35 s
   * - Total
     -
     - 64 s
     - 129 s

Commands: ``.ci/run`` and ``taskset -c 0,1 .ci/run``, each in a new clone. OpenROAD runs on one thread, so the block stage does not depend on the core count. The longest characterisation decks are the max_capacitance steps, about 6 s each (doc/liberty_model.rst, section Characteriser). The tests stage ran 511 tests in one pass, since no test is a listed miss. The device study (``tclsh bench/study.tcl``, about 330 s on eight cores) is not part of CI, and its tables are kept in doc/studies/logic_nfet.rst.
