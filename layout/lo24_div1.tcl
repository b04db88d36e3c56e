# ------------------------------------------------------------------------------
# lo24_div1.tcl  Layout of the first divide-by-2 stage
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lo24_latch.tcl]

# Latch sizes as in lo24_latch1 (R_C 100 Ohm, R_T 181 Ohm, 1.80 kOhm sinks)
set latch [dict create \
    rc_w      2   rc_l     0.5  \
    rt_w      2   rt_l     1.13 \
    sink_w    1   sink_l   6.7  \
    tail_nf   8   tail_w   10   \
    sinksw_nf 2   sinksw_w 5]

# 12 um coupling caps (218 fF) and 3.6 um dummies of the div2 input
set clock [dict create cc 12 cd 3.6]

lo24::build lo24_div1 $latch $latch $clock
quit -noprompt
