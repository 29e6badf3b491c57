splitphase_boostlib
===================

splitphase_boostlib is a subthreshold boost logic (SBL) standard-cell library for SKY130. Its logic cells are dual-rail, return-to-zero gates, each powered by one phase of a two-phase sinusoidal power-clock, placed in the library's own 16-track row.

.. toctree::
   :maxdepth: 1

   operation
   template
   cells
   liberty_model
   benches
   comparison
   block
   block_flow
   studies/logic_nfet
   design_review
   ci_times
