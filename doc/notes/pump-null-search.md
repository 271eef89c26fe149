# The pump bench's null search jumped on noisy drifts

The pump bench measures the reference spur at the fb offset where the narrow pump's net charge per cycle is zero, because the loop settles there. It found that offset from two trial runs (0 and 40 ps) and one secant step. After the PFD change in doc/notes/pfd-fired-again-at-ff-cold.md, it failed at tt with a null at 16.5 ns, and at ff_cold it settled on -145 ps, where the ripple was 987 uV and the spur -35.0 dBc.

The drift of vctl over four cycles carries some 10 to 20 uV a cycle of numerical noise, a few ps of offset. At tt the drifts at 0, 10, 20, 30 and 40 ps were 101, 73, 30, 37 and -10 uV a cycle, so a secant through two close points could point anywhere. The bench now runs six trial offsets from -40 to 60 ps, fits a straight line through their drifts, and takes the spur at the line's zero. It fails when the line's scatter exceeds a quarter of its change across the trials.
