# Last held edge of code 1 in the clock table

The clock table finds the switching time of the delay registers from code 1, which the clock_line deck holds ten periods. The median of the last five held edges is the plateau, and the edges of the plateau must agree within `PLATEAU_SPREAD`.

Tables with typical devices at 1.89 V and 0 C failed this check, with the edges of code 1 spread 3.17 ps (`python3 -c "from logic import bench; bench.drift_tables('build/run/drift/tables', 'cold', decks=1)"`). Read from the same record, the last edge held at code 1 came out about 3 ps early on clka and 1.9 ps early on clkb, while the seven edges before it on clka agreed within 0.4 ps. That edge enters the line less than a period before code 2 is applied and is still in it when the registers switch, which the deck's hold times already allow for on every other code.

The last held edge now takes no part in the plateau or in the search for the first settled edge. At 1.71 V and 105 C and at tt, whose decks passed the check before, the table from the same records is unchanged.
