# dll_pump: slow line bias made the loop ring

The line bias runs from control through MPV into the nbias diode, then through MNBM into the pbias diode. The pbias node carries the gates of all sixteen starving pfets. With one-unit diodes and 12/5 um starving pfets that node had about 6 pF on a 33 uS diode, a pole near 160 ns, five reference periods.

The first lock run of the dll bench at tt (schematic) overshot by 3.5 ns after crossing lock at cycle 13 and was still 450 ps off at cycle 48. Control kept moving the right way while the line kept moving the wrong way, which is the signature of the late pbias pole.

The bias diodes are now four stage units each, and the starving pfet is 20/3 um (60 um2, still inside the matching area) instead of 12/5, which lowers its overdrive and raises the diode's gm. The pbias pole is near 25 ns. With 30 uA of pump current the lock run of the dll bench at tt (schematic) now overshoots once by 440 ps and stays inside 100 ps from cycle 16.
