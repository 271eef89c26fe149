# Delay cell layout: the pair drawn 5 % narrow

After the dummies were mended, the match reported MINP and MINN at W 72 um in the layout against 76 um in the schematic. The layout script divides a device's width by its finger count, and Tcl divides two whole numbers as integers: the netlist's W=76 over 8 fingers gave 9 um fingers instead of 9.5 um. The tail (280 um over 28 fingers) and the loads (widths with a decimal point) came out right, which hid the fault.

The division now takes the width as a real number, and the finger width is rounded to 10 nm. The match passed with every size within 1 %, and it runs on every `make extract`, so a resized slice or pair is checked against the schematic on its next build.
