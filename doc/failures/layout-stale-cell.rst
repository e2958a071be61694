Layout script drew over its last run
====================================

After we narrowed the guard ring's mcon rows, DRC still reported mcon.2 at every ring corner, and the rows in the new ``.mag`` still ran the whole side.
The script writes its cells into the output folder and works there, and Magic's ``load`` read back the cell left by the previous run, so each run painted over the old ring.

Each cell now has its own folder of ``.mag`` files under the output folder, which the script empties before it draws, and its GDS is deleted first.
With that, the trial cell passed DRC in both decks with the shortened rows.
