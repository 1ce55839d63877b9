vlnggen names the library .so for SystemVerilog sources
=======================================================

``ngspice vlnggen`` takes the library name from the first argument that ends in ``.v``.
With only ``.sv`` sources the name is empty, so the build wrote a hidden file ``.so``
and a folder ``_obj_dir`` and still exited with status 0.

``make logic`` checks that ``build/logic/vlnggen/.so`` exists and is not empty after the
build, then copies it to ``build/logic/elliq_logic.so``, which the decks load.
