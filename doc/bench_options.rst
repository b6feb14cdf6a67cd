Simulation settings
===================

Every bench runs with ``method=gear reltol=1e-3 chgtol=1e-16 trtol=5 rshunt=1e12`` (the ``[spice]``
table of ``signoff/vitalclock.toml``) and a maximum step of 1 ns.

- Without ``chgtol=1e-16``, ngspice stopped with "timestep too small" at node VDD in several
  whole-circuit runs, always at a fast edge: the bias sense's snap, the release of hold, or the
  comparator's first trip. Any small change of the numerics moved the failure elsewhere.
  Tightening the charge tolerance keeps the step small through those edges. It was not enough
  alone: the bias sense's snap still passed in steps of the full 1 ns and left a state from which
  no smaller step converged. ``trtol=5`` (against the default 7) closes that, at little cost;
  ``trtol=3`` did as well but doubled the run time.
- Without ``rshunt``, the operating point at slow_cold failed with NaN in every node. Nodes that
  are held only by leakage (off switches at -20 C) leave the matrix nearly singular. The shunt of
  1 Tohm on every node adds at most 1.3 pA to any node, which is below every current that a
  figure depends on (the smallest is the 13 nA sense load in vc_bias).
- ``reltol=1e-3`` is used, not ``1e-4``, because it halves the run time. The two have not yet been
  compared on the frequency figures.

The four failing decks that set these options (an osc_mc sample, osc at slow_cold, and two
typical osc runs with earlier cells) all run with them.
