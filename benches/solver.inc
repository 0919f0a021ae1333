* SOLVER OPTIONS
* This block runs ahead of the deck's own .control block, so the options hold
* from its first analysis on. ngspice 45 accepts an .optran card but does not
* apply it, so the fallback stays a control command, with the options beside it.
.control
* 300 GOhm from every node lets source stepping settle the hold and start-up
* inverters at -40 C and the current limit's error node, which has no path of its
* own while the comparator is unbiased early in the steps. With 1 TOhm the no-load
* points at tt and 3.6 V fell back to a transient operating point. It draws
* picoamps and moved the output at tt by 0.25 mV. The low pivot tolerance keeps the sparse
* solver from dropping those tiny conductances, which broke the AC operating points.
* Source stepping passes the turn-on of the bias reference near 0.42 V of supply at
* -40 C, where one step can need more than the default 50 Newton iterations, so
* itl2 allows 400 before the step is cut.
option method=gear reltol=1e-4 rshunt=3e11 pivrel=1e-6 itl2=400
* ngspice keeps the .nodeset hints for the first operating point of a deck only,
* and a later one (each AC run makes its own) can fail to converge. Its fallback
* is then a 4 ms start-up from rest at full supply, long enough for the output
* and the soft start to settle; the default 10 us left VOUT near 0.1 V.
* Gmin stepping is skipped. It failed at every point tried and took three
* quarters of the time of each operating point before source stepping began.
optran 1 0 1 2u 4m 0
.endc
