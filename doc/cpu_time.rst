.. ==============================================================================
.. cpu_time.rst                   CPU time of the longest runs
.. ==============================================================================

CPU time
========

The times below are CPU seconds of single-threaded ngspice runs on this
project's machine (8 cores), taken from the runs named in each row. A whole
converter carries about 1,250 PSP devices and 1,034 cap_cmim units, and ngspice
evaluates every device at every time point, so the conversion run is the
longest bench of the sign-off.

CPU_TABLE_PLACEHOLDER
