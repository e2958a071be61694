Share switches bent the charge near zero error
==============================================

The boost's share into ``vctrl`` was first built as a separate output unit on each side
with its own output and idle switches, four more devices on each of ``up_g``, ``up_bg``,
``dn_g`` and ``dn_bg``. The margins came out as planned (46, 48 and 42 deg boosted at tt,
ss and ff), but the spur estimate fell to -24.4, -26.5 and -23.6 dBc (model bench through
``signoff sim`` on the extraction of that version, against -29.7, -34.2 and -26.7 in the
clean-clone CI run before the share). The charge per comparison
departed from a straight line by up to 4.8 fC within 0.5 ns of zero error at ff, 0.85 V,
against 3.4 fC before.

The extra gates slowed the drive nets, and the UP switch node settles more slowly inside
the short reset pulse that aligned edges give at the drawn pump (0.44 ns at ff). A
single-level sweep at ff (the old filter, the cell extracted both ways) read 5.07 fC with
the share switches and 3.66 fC without them at 0.85 V, and 4.45 against 2.46 fC at 1.25 V.

The share units now feed the base pump's switch nodes ``up_x`` and ``dn_x``, so their
current follows the base current into ``vctrl`` or into the buffer, and they add no gate
to any drive.
