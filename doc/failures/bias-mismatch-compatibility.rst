Bias leaf mismatch run without the kit's compatibility mode
===========================================================

The first bias leaf mismatch run called ngspice directly from its own folder, where no
start-up file set ``ngbehavior=hsa``, which every signoff run sets for the kit's models.
It read the VCO copy at 1.66 % sigma and the pump copy at 1.54 %. The same kind of slip
made a rerun of the loop bench's VCO scan outside signoff read 3 % fast, which showed up
as a model ring scaled by -3.3 % in a check of the agreement figures.

The script now writes a ``.spiceinit`` with the kit's compatibility mode into its run
folder. The same 30 samples read 1.89 % for the VCO copy and 1.93 % for the pump copy
(``doc/bias_mismatch.txt``).
