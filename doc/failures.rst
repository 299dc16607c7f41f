Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that was taken.

Charge pump and detector
------------------------

Cascode bias resistors too short
   The rppd resistors that set the cascodes' drain-source margin were drawn 7.6 um long, about 3.9 kohm instead of
   36 kohm, so the cascode gates sat too low. They are now 17 um with three bends.

Static phase error of 59 ps
   The pair up and upb was skewed by 32 ps, because the pass-gate path of the detector's output stage was faster
   than its inverter path. The stages were resized.

Static phase error of 30 ps with single steering devices
   With one device per steering switch, the up pair and the down pair switched at different gate levels. Both are now
   transmission gates, and a small cross-coupled pair keeps each true and complement output crossing together. The
   error at tt is now about 5 ps in the detector and pump bench.

Mid tap moved while hold was high
   The switches of the strong divider legs moved the tap by -4.9 mV during precharge. The PMOS leg switch was widened
   to 7 um so both legs match in resistance.

vctrl stepped when hold opened
   Releasing hold stepped vctrl by -2.3 mV (about 115 ps of line delay) through the NMOS switch's charge injection.
   The PMOS hold device is now 12 um at 0.5 um length, so its injection cancels the NMOS's.

Precharge against divider power
   Divider legs of 50 kohm keep the divider within its 15 uW after release but give a precharge time constant near
   70 ns, over the 40 ns allowed. Two 10 kohm legs are switched in only while hold is high.

Benches and co-simulation
-------------------------

d_cosim bit order
   The search logic never left reset in the first co-simulation, because d_cosim connects the first node of each
   vector to the leftmost (most significant) bit of a port declared [N:0]. The wrapper now declares its vectors
   [0:N].

Locked wrapper released at time 0
   The conversion phase's wrapper left its locked state at once, because Icarus starts en unknown and the first step
   to 0 counted as a falling edge. The wrapper now waits for en to have been high.

Transient run twice
   A deck with a .tran card and a run command in its .control block ran the whole transient twice in batch mode. The
   tdc decks now start the analysis from .control only, with its times set there.

Timestep too small
   The pump bench stopped when hold fell. The benches use method=gear (with reltol=1e-4 in the block benches).
