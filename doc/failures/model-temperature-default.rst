Logic bench ran every table at 27 C
===================================

The ff cold starts at N.f 24.9 and 25.0 locked on band 7 where the exact comparison at
the middle preset gives band 8. The logic bench drove the model's temperature at 27 C
for every table, while the ff table was measured at -40 C and the ss table at 125 C. The
VCO therefore ran 1.7 % above the ff table and 1.5 % below the ss table, and the search
picked bands for a VCO that the table does not describe.

Each start now sets the model's temperature to the table's ``temp_c``. Only the drift
case moves it.
