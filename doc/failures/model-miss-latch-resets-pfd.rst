Missing-edge latch reset the PFD in the model
=============================================

A 10 ns reference phase step in lock at tt raised ``ref_lost`` in the logic bench, with
the reference running, and ``locked`` stayed high in holdover. The model ended a pulse that
reached ``pfd_miss_s`` by returning the PFD to idle, so the reference edge that released
the latch started a new UP pulse. Every later comparison then had the wrong sign and was
cut at ``pfd_miss_s`` again, ``ref_miss`` was high at each divided edge, and the logic
read a lost reference.

In the PFD schematic the latch only gates UP and DN, and its flip-flops keep running. The
model now does the same: a held pulse keeps its comparison open, the edge that ends it is
counted as usual, and the pump delivers no charge while the latch is set. With a divided
clock that leads by 10 ns, ``locked`` now falls six divided cycles after the step.
