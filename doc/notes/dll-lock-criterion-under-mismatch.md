# DLL bench declared a held line unlocked under mismatch

The dll bench first called the line locked once the tap16 error stayed under 100 ps. In the mismatch run at tt (`signoff sim signoff/koulock.toml dll --corner tt --samples 16`, schematic), sample 9 settled with tap16 about 100 ps late (96 to 107 ps over the last six edges), so the bench found no locked edges and failed, although the line held still.

The static error of the line is its own figure, and lock means that the loop has settled. The bench now judges lock against the error the line settles to (the median of the last six edges) with the same 100 ps tolerance. Re-measured from the same waveforms, sample 9 gives an edge-spacing error of 94.8 ps, and the worst of the 16 samples is 150.8 ps (sample 14), under the specification's 200 ps.
