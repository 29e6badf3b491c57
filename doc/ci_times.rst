CI times
========

.ci/run prints the wall time of each stage of ``make check``. The table holds the times of one run of .ci/run on a fresh clone of commit 0af8020, on 2026-12-20, once with all eight cores of the build machine and once under ``taskset -c 0,1``. The budget for the whole run is 60 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores
     - 2 cores
   * - layout
     - physical cells, twin, LEF and CDL of every cell
     - 12 s
     - 12 s
   * - liberty
     - ``signoff extract`` of the buffer pair, then 150 characterisation decks at tt and ss
     - 29 s
     - 81 s
   * - block
     - test block netlist, place and route, GDS, extraction and the track-net check
     - 13 s
     - 12 s
   * - tests
     - ``tclsh tests/all.tcl``
     - 40 s
     - 42 s
   * - signoff
     - ``signoff run signoff/sbl.toml``, whole
     - 17 s
     - 36 s
   * - Total
     -
     - 111 s
     - 183 s

Commands: ``.ci/run`` and ``taskset -c 0,1 .ci/run``, each in a new clone. OpenROAD runs on one thread, so the block stage does not depend on the core count. The longest characterisation deck took 2.3 s and the decks summed to about 169 s of one core (doc/liberty_model.rst, section Characteriser). The device study (``tclsh bench/study.tcl``, about 330 s on eight cores) is not part of CI, and its tables are kept in doc/studies/logic_nfet.rst.
