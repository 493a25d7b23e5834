# Open the replica loop of a bonra_lna netlist

# find the position of vsense among lna_dac's ports
FNR == NR {
    if (tolower($1) == ".subckt" && $2 == "lna_dac") {
        for (i = 3; i <= NF; i++) if ($i == "vsense") position = i - 2
    }
    next
}

# rename the top cell and bring out the sensed net and the error amplifier's input
tolower($1) == ".subckt" && $2 == "bonra_lna" {
    $2 = "bonra_lna_loop"
    print $0 " vsense vsense_open"
    opened_top = 1
    next
}

# give the lna_dac instance's vsense pin a net of its own
opened_top && $NF == "lna_dac" && tolower(substr($1, 1, 1)) == "x" {
    if (!position) { print "open_loop: lna_dac has no vsense port" > "/dev/stderr"; exit 1 }
    if ($(position + 1) != "vsense") { print "open_loop: lna_dac does not sense the net vsense" > "/dev/stderr"; exit 1 }
    $(position + 1) = "vsense_open"
    cut = 1
}

tolower($1) == ".ends" { opened_top = 0 }

{ print }

END {
    if (!cut) { print "open_loop: no lna_dac instance in bonra_lna" > "/dev/stderr"; exit 1 }
}
