# Design notes

Two parts: the project's review table (one line for each finding of the plan's design review,
DR1-DR9, with the test or run that covers it and its state now), then the design failures met,
each as what failed, its cause and its fix. The cases of the second review of the plan are in
`doc/design_review.rst`.

Every figure here names its run; "schematic" means the hand-written netlists of cells/ simulated
in ngspice 45 with the kit's models (no layout exists yet).

## Review table

| finding | covered by | state now |
|---|---|---|
REVIEW_TABLE

## Design failures

FAILURES
