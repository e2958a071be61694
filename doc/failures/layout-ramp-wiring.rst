Ramp and references wired across the control half
=================================================

With the tuned sizes drawn, the extracted cell gave 364.6 uA of UP boost and 389.8 uA of DN
boost at ss, against 468.7 uA on the schematic, so the drawn row missed. The ramp ran on its
own metal4 spine from the capacitor channel over band 1 up to the logic band, with a track
across the whole capacitor band and a riser beside those of C6 and C7, and it carried 59.6 fF
of wiring. The three boost references ran between bands 1 and 4 in the same way, beside
other spines, and carried 131 to 135 fF each.

The ramp devices now share band 3 with C3 and C4, at the top of the row, and the ramp has no
spine, as described in the section on the control half of the layout notes. Its wiring fell
to 17.2 fF, and to 2.83 fF against ``bottom``, of which 2.6 fF lie inside the kit's MIM cell.
The references keep an empty slot on either side and the spines nearest the rows, and every
column leaves on metal2 from its upper end only, which brought them to 88 to 104 fF. The
extracted cell then gave 429.2 uA UP and 458.1 uA DN at ss.
