# The stock global route step writes its reference SDC by redefining the
# clock without a waveform, which leaves the fall at 25 ns in every later
# step. Read our constraints again so that the fall stays at 15 ns.
read_sdc $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
