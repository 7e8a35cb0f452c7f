# copy of the converter and both DLL parents for one seed, every delay cell and arbiter instance with a
# subcircuit of its own and every transistor in them with delvtrand, sigma 15 mV/sqrt(nfin); seed 0
# gives no offsets
# usage: awk -v seed=N -v offsets=FILE -f mismatch.awk CELLS.spice vdl_tdc.sp dll1.sp dll2.sp

# Park-Miller in exact double arithmetic and Box-Muller pairs, so that every awk draws the same
# offsets for a seed
BEGIN {
    modulus = 2147483647
    sigma_one_fin = 0.015
    state = (seed * 48271 + 12345) % modulus
    if (state == 0) state = 1
    for (i = 0; i < 8; i++) uniform()
    leaves["delay_cell"] = 1
    leaves["arbiter"] = 1
    if (offsets == "") offsets = "/dev/null"
}

function uniform() {
    state = (state * 16807) % modulus
    return state / modulus
}

function gauss(    u1, u2) {
    if (spare_ready) { spare_ready = 0; return spare }
    u1 = uniform(); u2 = uniform()
    spare = sqrt(-2 * log(u1)) * sin(6.283185307179586 * u2)
    spare_ready = 1
    return sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2)
}

# device line with its offset placed ahead of the comment
function offset_device(line, path,    code, comment, count, field, i, fins, value) {
    code = line; comment = ""
    if (index(line, "$") > 0) {
        code = substr(line, 1, index(line, "$") - 1)
        comment = " " substr(line, index(line, "$"))
    }
    sub(/ +$/, "", code)
    count = split(code, field, " ")
    fins = 0
    for (i = 1; i <= count; i++)
        if (tolower(field[i]) ~ /^nfin=/) fins = substr(field[i], 6) + 0
    if (fins <= 0) {
        print "mismatch.awk: no fin count in " line > "/dev/stderr"
        failed = 1
        exit 1
    }
    value = seed == 0 ? 0 : sigma_one_fin / sqrt(fins) * gauss()
    printf "%s %.6e\n", path "." tolower(field[1]), value > offsets
    return code sprintf(" delvtrand=%.6e", value) comment
}

# leaf bodies from the cell netlist
FNR == 1 { file++ }
file == 1 && tolower($1) == ".subckt" && ($2 in leaves) { leaf = $2; header[leaf] = $0; lines[leaf] = 0; next }
file == 1 && leaf != "" && tolower($1) == ".ends" { leaf = ""; next }
file == 1 && leaf != "" { body[leaf, ++lines[leaf]] = $0; next }
file == 1 { next }

# parents
tolower($1) == ".subckt" { parent = $2; copies = 0; print; next }
tolower($1) ~ /^x/ && ($NF in leaves) {
    copy = $NF "_" parent "_" tolower($1)
    copy_leaf[++copies] = $NF
    copy_name[copies] = copy
    copy_path[copies] = parent "." tolower($1)
    $NF = copy
    print
    next
}
tolower($1) ~ /^n/ { print offset_device($0, parent); next }
tolower($1) == ".ends" {
    print
    for (c = 1; c <= copies; c++) {
        leaf = copy_leaf[c]
        line = header[leaf]
        sub(/^[^ ]+ +[^ ]+/, ".subckt " copy_name[c], line)
        print ""
        print line
        for (i = 1; i <= lines[leaf]; i++) {
            line = body[leaf, i]
            if (tolower(line) ~ /^n/) line = offset_device(line, copy_path[c])
            print line
        }
        print ".ends " copy_name[c]
    }
    leaf = ""
    print ""
    next
}
{ print }

END {
    if (failed) exit 1
    if (!("delay_cell" in header) || !("arbiter" in header)) {
        print "mismatch.awk: delay_cell or arbiter missing from the cell netlist" > "/dev/stderr"
        exit 1
    }
}
