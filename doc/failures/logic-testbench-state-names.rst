Testbenches bound to the SAR's state registers
==============================================

After the SAR's sequencer was rebuilt, ``make logic-test`` stopped at
elaboration, because ``logic/tb_elliq_sar.sv`` named the registers ``dut.phase``,
``dut.cycle`` and ``dut.trial``, which no longer exist. The model testbench
reads the same kind of names for its check that nothing changes after done.

Both testbenches now watch the new state registers (``reset_sync``,
``count``, ``decision``, ``up``, ``latch_rise``, ``latch_fall``) along with
every output. A change of the SAR's state must list its registers there, or
the check after done loses them.
