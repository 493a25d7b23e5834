# Open the replica loop of a bonra_lna netlist
#
# Renames the top cell to bonra_lna_loop, brings vloc out as a port and gives
# the vsense pin of the lna_dac instance a net of its own, also a port. Every
# other line is passed through, so the bench measures the shipped netlist.

# find the position of vsense among lna_dac's ports
FNR == NR {
    if (tolower($1) == ".subckt" && $2 == "lna_dac") {
        for (i = 3; i <= NF; i++) if ($i == "vsense") position = i - 2
    }
    next
}

tolower($1) == ".subckt" && $2 == "bonra_lna" {
    $2 = "bonra_lna_loop"
    print $0 " vloc vsense"
    opened_top = 1
    next
}

opened_top && $NF == "lna_dac" && tolower(substr($1, 1, 1)) == "x" {
    if (!position) { print "open_loop: lna_dac has no vsense port" > "/dev/stderr"; exit 1 }
    $(position + 1) = "vsense"
    cut = 1
}

tolower($1) == ".ends" { opened_top = 0 }

{ print }

END {
    if (!cut) { print "open_loop: no lna_dac instance in bonra_lna" > "/dev/stderr"; exit 1 }
}
