# Timing is repaired once the tree's latencies are known, with the port budgets read again against them. SDC_FILE
# is unset by now, so the SDC comes in under a name of its own.
set ::clock_tree_built 1
read_sdc $::env(KONQUAD_SDC)
repair_timing_helper
detailed_placement

# A second pass repairs what legalising the first pass's buffers moved, and takes out buffers that the first left
# on paths that are now critical. It repairs only the worst path at each step (the later -repair_tns 0 overrides
# the helper's 100). Legalising leaves the worst path about 0.04 ns below zero, and the count synchroniser's input
# path stays at 0.19 ns in the estimate whatever is done, so a pass over every path below the margin spent about
# 100 CPU-s on paths that already had positive slack.
estimate_parasitics -placement
repair_timing_helper -repair_tns 0

# The repair can stack buffers, one an iteration and with no gain, on the side branch of a critical net, and
# legalising spreads such a chain out along a path that then fails. Repair buffers that are another's only load
# are taken out again where the chain is longer than three.
proc remove_buffer_chains {} {
    set chained {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {![string match rebuffer* [$inst getName]]} {
            continue
        }
        set chain [list [$inst getName]]
        set current $inst
        while 1 {
            set loads {}
            foreach iterm [$current getITerms] {
                if {[$iterm isOutputSignal]} {
                    foreach load [[$iterm getNet] getITerms] {
                        if {[$load isInputSignal]} {
                            lappend loads [$load getInst]
                        }
                    }
                }
            }
            if {[llength $loads] != 1 || ![string match rebuffer* [[lindex $loads 0] getName]]} {
                break
            }
            set current [lindex $loads 0]
            lappend chain [$current getName]
        }
        if {[llength $chain] > 3} {
            lappend chained {*}[lrange $chain 1 end]
        }
    }
    set chained [lsort -unique $chained]
    puts "remove_buffer_chains: [llength $chained] buffers"
    # remove_buffers with no instances removes every buffer in the design
    if {[llength $chained] == 0} {
        return
    }
    if {[llength [get_cells $chained]] != [llength $chained]} {
        error "remove_buffer_chains: not every chained buffer was found"
    }
    remove_buffers {*}$chained
}

remove_buffer_chains
detailed_placement
check_placement -verbose
