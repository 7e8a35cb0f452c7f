# copy of vdl_tdc without its capture register, for the settling run
# usage: awk -f capture_cut.awk spice/vdl_tdc.sp > vdl_decisions.sp

function nets(text, list,    field, count, n, i) {
    count = split(text, field)
    n = 0
    for (i = 2; i < count; i++)
        list[++n] = field[i]
    return n
}

$1 == ".subckt" { header = $0; next }
$1 == ".ends" { next }

{ line[++lines] = $0 }

END {
    count = split(header, head)
    for (i = 3; i <= count; i++)
        port[head[i]] = 1

    # register flip-flops
    for (k = 1; k <= lines; k++) {
        split(line[k], field)
        if (field[1] ~ /^[Xx]/ && line[k] ~ /DFF[A-Za-z0-9_]*ASAP7/)
            removed[k] = 1
    }

    # kit cells with no load left on their output (clock buffers, output inverters)
    do {
        changed = 0
        delete load
        for (k = 1; k <= lines; k++) {
            if (removed[k] || line[k] !~ /^[Xx]/)
                continue
            n = nets(line[k], list)
            for (j = 1; j < n; j++)
                load[list[j]] = 1
        }
        for (k = 1; k <= lines; k++) {
            if (removed[k] || line[k] !~ /^[Xx].*ASAP7/)
                continue
            n = nets(line[k], list)
            if (!(list[n] in load)) {
                removed[k] = 1
                changed = 1
            }
        }
    } while (changed)

    # nets on kept devices
    delete kept
    for (k = 1; k <= lines; k++) {
        if (removed[k] || line[k] !~ /^[Xx]/)
            continue
        n = nets(line[k], list)
        for (j = 1; j <= n; j++)
            kept[list[j]] = 1
    }

    # The nets that joined a removed cell to a kept one (the capture node and the arbiter
    # outputs) become ports, in the order the removed cells name them.
    ports = ""
    for (k = 1; k <= lines; k++) {
        if (!removed[k])
            continue
        n = nets(line[k], list)
        for (j = 1; j <= n; j++)
            if ((list[j] in kept) && !(list[j] in port) && !(list[j] in added)) {
                added[list[j]] = 1
                ports = ports " " list[j]
            }
    }

    printf ".subckt vdl_decisions"
    for (i = 3; i <= count; i++)
        if (head[i] in kept)
            printf " %s", head[i]
    print ports

    # comments and blank lines kept only ahead of a kept device
    pending = ""
    for (k = 1; k <= lines; k++) {
        if (removed[k])
            continue
        split(line[k], field)
        if (field[1] ~ /^[Cc]/ && !(field[2] in kept))
            continue
        if (line[k] ~ /^[ \t]*$/) {
            pending = "\n"
            continue
        }
        if (line[k] ~ /^\*/) {
            pending = pending line[k] "\n"
            continue
        }
        printf "%s", pending
        pending = ""
        print line[k]
    }
    print ".ends vdl_decisions"
}
