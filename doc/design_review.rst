Design review: cases from the second reading of the plan
=========================================================

Cases found by reading the plan against the specification, with what the project did about
each. The first review's findings (DR1-DR9 of the plan) and their coverage are in
``docs/design-notes.md``.

Case 1: a falling full scale passed line regulation
---------------------------------------------------

The line_reg row has a maximum only (1.0 %) and the plan did not say whether its figure,
``linereg.dfs_pct``, is signed. Computed as a signed change, 100 x (I at 3.6 V - I at 3.0 V) / I,
a supply rise that lowers the current by 1.5 % (an OTA offset that moves 3.75 mV over the 0.6 V
step, 44 dB of rejection, in the direction that lowers the current) prints -1.5 and meets a
lone maximum of 1.0. The specification asks for a change of less than 1 % either way.

What the project does: ``dfs_pct`` is the absolute change of the full-scale current relative to
its 10 mA nominal, ``100 x |I(3.6 V) - I(3.0 V)| / 10 mA``. The bench (``benches/linereg.sp``)
prints the two currents and ``tools/measure.py linereg`` makes the figure; its tests
(``tests/test_measure.py``) read a rising and a falling current of the same size as the same
1.5 %, and check that the reference is the 10 mA nominal, not the measured current.
State: fixed.
