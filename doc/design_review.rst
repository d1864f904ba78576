Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working concrete cases through it by hand. Each finding below names the failing case, how bad it was, what the design does about it, and the test or run that covers it. Results are from the sign-off run named in the last column, on the schematic with estimated wire loads, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
RESULTS_TABLE
