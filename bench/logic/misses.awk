# Listed misses of the logic bench against the FAIL lines of a run
#
#   awk -v table=fitted_tt [-v part=logic_startup] [-v known="fitted_tt tt ..."] -f misses.awk misses.txt RUN/fitted_tt/logic.out
#   awk -v refresh=1 -f misses.awk misses.txt RUN/*/logic.out > misses.new

function garbled(why) {
    printf "misses.txt line %d: %s: %s\n", FNR, why, $0 > "/dev/stderr"
    bad = 1
}

# entry text against a FAIL line without its "FAIL ", with the figure in value
function matches(i, text,   middle) {
    if (!(i in prefix)) {
        return text == whole[i]
    }
    if (length(text) <= length(prefix[i]) + length(suffix[i])) {
        return 0
    }
    if (substr(text, 1, length(prefix[i])) != prefix[i] ||
        substr(text, length(text) - length(suffix[i]) + 1) != suffix[i]) {
        return 0
    }
    middle = substr(text, length(prefix[i]) + 1, length(text) - length(prefix[i]) - length(suffix[i]))
    if (middle !~ /^-?[0-9]+(\.[0-9]+)?$/) {
        return 0
    }
    value = middle
    return 1
}

# whether figure a is worse than b for entry i
function worse(i, a, b) {
    return sense[i] == "<=" ? a + 0 > b + 0 : a + 0 < b + 0
}

function listed_as(i) {
    return (i in prefix) ? sprintf(" (listed %s %s)", sense[i], bound[i]) : ""
}

BEGIN {
    if (!refresh && table == "") {
        print "misses.awk: set table, or refresh" > "/dev/stderr"
        bad = 1
        exit 2
    }
}

# the list
FILENAME == ARGV[1] {
    raw[NR] = $0
    lines = NR
    if ($0 ~ /^#/ || $0 ~ /^[ \t]*$/) {
        next
    }
    split_at = index($0, " | ")
    key = substr($0, 1, split_at - 1)
    reason = substr($0, split_at + 3)
    if (split_at == 0 || reason !~ /[a-z]/) {
        garbled("no reason after ' | '")
        next
    }
    name = key
    sub(/ .*/, "", name)
    rest = substr(key, length(name) + 2)
    if (name !~ /^[a-z0-9_]+$/ || rest !~ /^logic_[a-z_]+: ./) {
        garbled("not TABLE CASE: TEXT")
        next
    }
    if (known != "" && index(" " known " ", " " name " ") == 0) {
        garbled("no such table")
        next
    }
    if (name SUBSEP rest in seen) {
        garbled("listed twice")
        next
    }
    seen[name, rest] = 1

    n++
    entry_table[n] = name
    entry_case[n] = rest
    sub(/:.*/, "", entry_case[n])
    whole[n] = rest
    line_of[n] = NR
    if (match(rest, /\[(<=|>=) -?[0-9]+(\.[0-9]+)?\]/)) {
        prefix[n] = substr(rest, 1, RSTART - 1)
        suffix[n] = substr(rest, RSTART + RLENGTH)
        sense[n] = substr(rest, RSTART + 1, 2)
        bound[n] = substr(rest, RSTART + 4, RLENGTH - 5)
        if (index(prefix[n] suffix[n], "[<=") || index(prefix[n] suffix[n], "[>=")) {
            garbled("more than one figure")
        }
    } else if (index(rest, "[")) {
        garbled("figure not as [<= N] or [>= N]")
    }
    next
}

# a run's FAIL lines
/^FAIL / {
    if (bad) {
        next
    }
    here = table
    if (refresh) {
        here = FILENAME
        sub(/\/[^\/]*$/, "", here)
        sub(/.*\//, "", here)
    }
    text = substr($0, 6)
    for (i = 1; i <= n; i++) {
        if (entry_table[i] == here && matches(i, text)) {
            break
        }
    }
    if (i > n) {
        if (refresh) {
            printf "not listed: %s %s\n", here, text > "/dev/stderr"
        } else {
            printf "unlisted: %s\n", text
        }
        next
    }
    hit[i] = 1
    if (refresh) {
        if ((i in prefix) && (!(i in seen_value) || worse(i, value, seen_value[i]))) {
            seen_value[i] = value
        }
    } else if ((i in prefix) && worse(i, value, bound[i])) {
        printf "worse than listed: %s%s\n", text, listed_as(i)
        worse_count++
    } else {
        printf "listed miss: %s%s\n", text, listed_as(i)
        listed++
    }
}

END {
    if (bad) {
        exit 2
    }
    if (refresh) {
        for (i = 1; i <= n; i++) {
            if (!hit[i]) {
                printf "dropped, seen nowhere: %s %s\n", entry_table[i], whole[i] > "/dev/stderr"
                dropped[line_of[i]] = 1
            } else if (i in prefix) {
                raw[line_of[i]] = entry_table[i] " " prefix[i] "[" sense[i] " " seen_value[i] "]" suffix[i] \
                    substr(raw[line_of[i]], length(entry_table[i]) + length(whole[i]) + 2)
            }
        }
        for (k = 1; k <= lines; k++) {
            if (!(k in dropped)) {
                print raw[k]
            }
        }
        exit 0
    }
    for (i = 1; i <= n; i++) {
        if (entry_table[i] == table && (part == "" || part == "logic" || part == entry_case[i]) && !hit[i]) {
            printf "stale: %s\n", whole[i]
            stale++
        }
    }
    printf "listed = %d\n", listed
    printf "worse = %d\n", worse_count
    printf "stale = %d\n", stale
}
