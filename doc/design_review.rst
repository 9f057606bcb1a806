=====================
gavbias design review
=====================

1. Findings of the plan review
==============================

The project's table of the findings DR1 to DR11 is not written yet. It stays open in the pending list as brief:study:design_review.

2. Cases of the second review
=============================

A second review of the plan and the specification found the two cases below by reading alone. Both hold for the plan, whose step bench steps only between -30 and -5 dBm and whose startup definition does not ask the current to stay in its window. The figures in the first case are the review's estimates. Nothing was simulated for either case, because the core and its benches are not built yet. Each rule stands in the pending row of its bench until the bench is written, and each case then becomes a row of the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 44 38 12

   * - Case
     - Failing case
     - Rule
     - Pending row
   * - 2.1
     - The loop gain peaks near -8 dBm, where the driver carries about 4 mA unclipped and the slope of its current against VBIAS is about 120 mS. The phase margin there falls to about 27 degrees, and a step bench that steps only between -30 and -5 dBm still passes.
     - Size Cb at the highest loop gain over -30 to -5 dBm, and step from -30 dBm to -12, -10 and -8 dBm and back, each under the loop_overshoot limit.
     - brief:bench:step
   * - 2.2
     - The startup figure takes the first entry into 1.0 to 2.0 mA. A core that passes through the window and falls back to its zero-current state, or sticks high, still passes.
     - Take the last entry into the window, timed from the later ramp, and fail unless the current stays inside to the end of a run well past 10 us.
     - brief:bench:powerup
