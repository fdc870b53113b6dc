# Logic curves: an argument named table

The first include with a table of each temperature named the table argument of its curve
functions `table`. That is a Verilog keyword (the table of a primitive), so Icarus stopped with a
syntax error on every line of the include. The argument is now named `kind`.
