# Copies of one leaf cell for the sensitivity banks. Copy u0 has no offset and copy uK has a threshold
# offset of one sigma (15 mV/sqrt(nfin)) on the K-th transistor of the cell alone.
# usage: awk -v leaf=NAME -v table=FILE -f units.awk CELLS.spice > UNITS.spice

tolower($1) == ".subckt" && $2 == leaf { inside = 1; header = $0; next }
inside && tolower($1) == ".ends" { inside = 0; next }
inside { body[++lines] = $0; if (tolower($1) ~ /^n/) devices++ }

function fins(line,    count, field, i) {
    count = split(line, field, " ")
    for (i = 1; i <= count; i++)
        if (tolower(field[i]) ~ /^nfin=/) return substr(field[i], 6) + 0
    return 0
}

END {
    if (devices == 0) {
        print "units.awk: no transistors in " leaf > "/dev/stderr"
        exit 1
    }
    for (unit = 0; unit <= devices; unit++) {
        line = header
        sub(/^[^ ]+ +[^ ]+/, ".subckt " leaf "_u" unit, line)
        print line
        device = 0
        for (i = 1; i <= lines; i++) {
            line = body[i]
            if (tolower(line) ~ /^n/ && ++device == unit) {
                if (fins(line) <= 0) {
                    print "units.awk: no fin count in " line > "/dev/stderr"
                    exit 1
                }
                sigma = 0.015 / sqrt(fins(line))
                split(line, field, " ")
                printf "%d %s %.6e\n", unit, tolower(field[1]), sigma > table
                comment = index(line, "$") ? " " substr(line, index(line, "$")) : ""
                code = index(line, "$") ? substr(line, 1, index(line, "$") - 1) : line
                sub(/ +$/, "", code)
                line = code sprintf(" delvtrand=%.6e", sigma) comment
            }
            print line
        }
        print ".ends " leaf "_u" unit
        print ""
    }
}
