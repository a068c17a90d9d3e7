# cells/bandgap.spice with the vin of each ripple path on its own port;
# -v held=V holds the driver's drain at V (its DC level) through an ideal cascode
/^\.subckt bandgap/ { print ".subckt bandgap_paths vin_mirror vin_ota vin_bias vin_stack vin_kick vss vref ibias"; next }
/^\.ends/ { print ".ends bandgap_paths"; next }
/^X/ {
    group = ""
    if ($1 ~ /^Xp(d|dc|a[0-9]+|ac[0-9]+|b[0-9]+|bc[0-9]+|c[0-9]+|cc[0-9]+|t1|t2)$/) group = "mirror"
    else if ($1 ~ /^X(ma|mb)$/) group = "ota"
    else if ($1 ~ /^X(m2x|m2r|mi)$/) group = "bias"
    else if ($1 ~ /^Xpw[0-9]+$/) group = "stack"
    else if ($1 ~ /^Xcx[0-9]+$/) group = "kick"
    for (i = 2; i <= NF; i++) {
        if ($i != "vin") continue
        if (group == "") { print "psrr_paths.awk: " $1 " has no path" > "/dev/stderr"; exit 1 }
        $i = "vin_" group
    }
    if (held != "" && $1 == "Xmn") {
        $2 = "dmn"
        print
        print "vhold dmn vss dc " held
        print "fcopy pcas vss vhold -1"
        next
    }
}
{ print }
