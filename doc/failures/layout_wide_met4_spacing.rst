Spacing of the pass device's met4 lanes
=======================================

The first GDS of the pass device leaf put its 8.8 um met4 lanes 0.3 um apart, the minimum for narrow met4. Both decks flagged every pair (KLayout m4.5ab, 21 markers, and Magic met4.5b, 1402), because met4 wider than 3 um needs 0.4 um to its neighbours.

Fix: the lanes are 8.7 um wide, 0.4 um apart within a cell and across the cell boundary.
