* time points across the comparators' strobe and across the clock's rise; the deck sets period
* This source drives nothing. Each of its corners is a breakpoint, after which ngspice restarts
* at a tenth of the gap to the next one, so the step stays near 0.1 ns where the comparators
* decide and where the clock generator switches. doc/notes.md gives the runs behind it.
* - Strobe, 0.9 to 3.0 ns after the clock starts to fall: the comparators strobe on CK's rise,
*   0.5 to 1.3 ns after it (tt to ss_cold), and regenerate for 0.3 to 1.2 ns more. Gear damps a
*   growing mode once the step passes a few of its time constants, so under the modulator
*   options (steps of 0.3 to 0.8 ns there) a latch with a few mV between OA and OB sat at its
*   balance point for the whole phase.
* - Rise, 0.25 to 1.3 ns after the clock starts to rise: without them the first step after the
*   clock's own breakpoint was 0.3 to 1 ns in the runs that failed, Newton switched the whole
*   clock generator in that one step and set a held latch the other way.
* The pattern repeats from a quarter period on, so that none of its breakpoints falls on the
* clock's. In some periods ngspice passed over the breakpoints and took the clock's rise in one
* step: with the pattern repeated from zero, and with a denser rise train of 0.3 to 2.1 ns; the
* cause is not found, and with these breakpoints no run showed it (doc/notes.md).
Vsteps steps 0 pwl(0 0 '0.25*period' 0
+ '0.5*period+0.9n' 0 '0.5*period+1.2n' 1 '0.5*period+1.5n' 0 '0.5*period+1.8n' 1
+ '0.5*period+2.1n' 0 '0.5*period+2.4n' 1 '0.5*period+2.7n' 0 '0.5*period+3.0n' 1
+ 'period+0.25n' 0 'period+0.75n' 1 'period+1.3n' 0 '1.25*period' 0) r='0.25*period'
Rsteps steps 0 1meg
