C2 under 4 pF at the low capacitor corner
=========================================

C2 was three MIM units of 25.7 by 25.7 um, sized for 4.0 pF at typical.
At the ff corner the kit takes the MIM at its low corner (1.78 fF/um2, each side widened by 0.055 um in place of 0.15 um), and a short AC run of the filter with ``vint`` held read 3.55 pF at ``vctrl`` (schematic, switches included), under the 4 pF the loop margins assume.
The units are now 27.5 by 27.5 um.
The same run reads 4.06 pF at ff, 4.60 pF at tt and 5.16 pF at ss.
