* ardent_core: the analog converter up to its raw code and done strobe
.subckt ardent_core vinp vinn vrefp vrefn clk rst_n test_mode
+ force5 force4 force3 force2 force1 force0
+ done rst_sync_n rpar r5 r4 r3 r2 r1 r0 b5 b4 b3 b2 b1 b0 vdd vss

* references and common mode
Xref vrefp vrefn vcm vdd vss ref_network

* sampling
Xswp vinp ctp track vdd vss bootstrap_switch
Xswn vinn ctn track vdd vss bootstrap_switch

* coarse stage
Xcdacp ctp vrefp vrefn cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 vdd vss coarse_cdac
Xcdacn ctn vrefp vrefn cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 vdd vss coarse_cdac
Xccmp ctp ctn clkc coutp coutn vdd vss coarse_comparator
Xcseq coutp coutn clkc track rst test_mode force5 force4 force3 force2 force1 force0 amp par
+ cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdone r5 r4 r3 r2 r1 r0 rpar vdd vss
+ coarse_sequencer

* residue amplifier, crossed onto the backend arrays inside the core
Xres ctp ctn btp btn amp fdone bclk boutp boutn vcm vdd vss residue_core

* backend stage
Xbdacp btp vrefp vrefn bdp1 bdp2 bdp3 bdp4 bdp5 bdn1 bdn2 bdn3 bdn4 bdn5 vdd vss backend_cdac
Xbdacn btn vrefp vrefn bdn1 bdn2 bdn3 bdn4 bdn5 bdp1 bdp2 bdp3 bdp4 bdp5 vdd vss backend_cdac
Xbseq boutp boutn bclk amp fdone bdp1 bdp2 bdp3 bdp4 bdp5 bdn1 bdn2 bdn3 bdn4 bdn5
+ b5 b4 b3 b2 b1 b0 bdone done vdd vss backend_sequencer

* timing
Xclk clk rst_n cdone fdone bdone track rst rst_sync_n par amp vdd vss clock_gen
.ends ardent_core
