MIM arrays joined only through their stubs
==========================================

The first control half failed LVS with eight MIM capacitors where the schematic has six, and
two top plates and one bottom plate on nets of their own. C2 and C5 exceed the kit's 30 um
side and are drawn as 2 by 2 arrays. The generator joins the units of each column, but it
joins the columns only through metal4 stubs on the lower edge of the array, and the script
reached one column of each plate.

Every stub on the lower edge is now carried down to the net it serves. A stub over the via3
row belongs to the bottom plate, any other to the top plate. The half then passed LVS, with
each array merged into its schematic capacitor by area.
