# ------------------------------------------------------------------
# noise_rank.awk : largest output noise contributors from .noise
# ------------------------------------------------------------------
# Reads the integrated noise plot as "name = value" lines. ngspice lists
# each device's total beside its generators, and for the kit's OSDI
# devices that total is larger than the generators together, so a device
# is ranked by the root sum of squares of its own generators.

# the device whose generator this entry is, or "" for a device total
function owner_of(name,    cut) {
    for (cut = length(name) - 1; cut > 1; cut--)
        if (substr(name, cut, 1) == "_" && (substr(name, 1, cut - 1) in known))
            return substr(name, 1, cut - 1)
    return ""
}

BEGIN {
    FS = " = "
}

$1 ~ /^onoise_total_/ {
    count++
    names[count] = substr($1, length("onoise_total_") + 1)
    values[count] = $2 + 0
    known[names[count]] = 1
}

END {
    # generators add up under their device
    for (i = 1; i <= count; i++) {
        owner = owner_of(names[i])
        if (owner != "") {
            power[owner] += values[i] * values[i]
            split_up[owner] = 1
        }
    }

    # a device with no generators of its own counts with its total
    for (i = 1; i <= count; i++)
        if (owner_of(names[i]) == "" && !(names[i] in split_up))
            power[names[i]] = values[i] * values[i]

    # five largest, by instance name
    for (rank = 1; rank <= 5; rank++) {
        best = ""
        for (name in power)
            if (!(name in taken) && (best == "" || power[name] > power[best]))
                best = name
        if (best == "")
            break
        taken[best] = 1
        shown = best
        if (shown ~ /^[a-z]\..*\.[^.]+$/) {
            shown = substr(shown, 3)
            sub(/\.[^.]+$/, "", shown)
        }
        printf "vn_top%d_uv = %.4g %s\n", rank, sqrt(power[best]) * 1e6, shown
    }
}
