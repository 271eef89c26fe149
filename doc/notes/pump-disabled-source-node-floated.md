# A disabled pump leaked into vctl after handover

In the first settling run at tt (behavioural ring and prescaler, every other block on the schematic), the narrow loop took over at 0.23 us with the narrow PFD's up and dn pulses balanced, yet vctl rose by 45 mV over the next 100 ns, about 26 uA into the filter. The phase error grew to 2.3 ns and the wide PFD's duty reached 50 %, so the indicator began to return to wide.

The cause was pump_wide's switched-off state. With wide low, both of its dn switches were off and its pfet sources' bias was being cut, so the node between the sources and the switches (ps) floated. The last current from the sources and the switching around it pushed ps to 1.98 V, above vdd, and the lvt switch to vctl then conducted with its gate at vdd. A pump bench run with wide falling at 20 ns and vctl held at 0.8 V showed 2.7 uA into vctl over 20 to 100 ns and 4.2 uA over 100 to 300 ns, still rising.

Both pumps now turn their dn dummy switch on while disabled, so ps rests on the dummy node near mid-supply and the switch to vctl sees its gate a volt above both ends. The dummy gate is a NOR of dnb and enb in place of a NAND of dnb and en, sized for the same drive. The same run then gives 0.7 nA into vctl over 121 to 297 ns. pump_narrow had the same floating node while wide was high and pumps_off low, and has the same change.
