CI times
========

.ci/run prints the wall time of each stage of ``make check``. The table holds the times of one run of .ci/run on a fresh clone of commit c1e4e03, on 2026-12-20, once with all eight cores of the build machine and once under ``taskset -c 0,1``. The budget for the whole run is 60 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores
     - 2 cores
   * - views
     - physical cells, twin, LEF and CDL of every cell
     - 10 s
     - 9 s
   * - tests
     - ``tclsh tests/all.tcl``
     - 19 s
     - 22 s
   * - signoff
     - ``signoff run signoff/sbl.toml``, whole
     - 11 s
     - 19 s
   * - Total
     -
     - 40 s
     - 51 s

Commands: ``.ci/run`` and ``taskset -c 0,1 .ci/run``, each in a new clone. The device study (``tclsh bench/study.tcl``, about 330 s on eight cores) is not part of CI, and its tables are kept in doc/studies/logic_nfet.rst.
