# Gmin or source stepping in one ngspice run

# Print "stepping = 1" when the operating point needed gmin stepping, source stepping or a transient
# op, else "stepping = 0". The run must have printed "FIGURE = number" (ratio_pct of the mc bench
# unless -v figure=NAME is given); without that line, or without a log, it exits 2 and prints no figure.
BEGIN {
    if (figure == "")
        figure = "ratio_pct"
    # Read $SIGNOFF_DIR/run.log unless a log is named
    if (ARGC < 2) {
        if (ENVIRON["SIGNOFF_DIR"] == "") {
            print "stepping: SIGNOFF_DIR is not set and no log was named" > "/dev/stderr"
            failed = 1
            exit 2
        }
        ARGV[1] = ENVIRON["SIGNOFF_DIR"] "/run.log"
        ARGC = 2
    }
    path = ARGV[1]
    if ((getline line < path) < 0) {
        print "stepping: cannot read " path > "/dev/stderr"
        failed = 1
        exit 2
    }
    close(path)
    prefix = figure " = "
    stepped = 0
    finished = 0
}
{
    text = tolower($0)
    if (text ~ /starting (dynamic |true )?gmin stepping|starting source stepping|transient op/)
        stepped = 1
    if (index($0, prefix) == 1 && substr($0, length(prefix) + 1) ~ /^[-+0-9.eE]+[ \t\r]*$/)
        finished = 1
}
END {
    if (failed)
        exit 2
    if (!finished) {
        print "stepping: " path ": the log holds no '" prefix "number' line, so the run did not finish" > "/dev/stderr"
        exit 2
    }
    print "stepping = " stepped
}
