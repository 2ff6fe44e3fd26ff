.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Figlin design notes
===================

Each entry is a failure met while designing, with its cause and the fix that
was made. The bench and corner that showed it are named.

1. Top level and benches
------------------------

1.1 Stop time given as a parameter
   The sine bench's ``tran`` line read its stop time from a ``.param``
   expression inside ``.control``, which ngspice does not expand, so the run
   stopped with "TSTOP is invalid". The stop time is now written out.
