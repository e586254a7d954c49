# Gmin or source stepping in one run of the mc bench, the bench's post script in signoff.
# Reads $SIGNOFF_DIR/run.log, or the log named as the one argument, and prints "stepping = 1"
# when ngspice needed gmin stepping, source stepping or a transient op for the operating
# point, else "stepping = 0". A missing log, or one without the bench's ratio_pct figure,
# exits 2 and prints no figure. javelin_bias/checks/stepping.py reads logs in the same way
# for tools/run_cost.py, and tests/test_stepping.py holds the two to the same answers.
BEGIN {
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
    stepped = 0
    finished = 0
}
{
    text = tolower($0)
    if (text ~ /starting (dynamic |true )?gmin stepping|starting source stepping|transient op/)
        stepped = 1
    if ($0 ~ /^ratio_pct = [-+0-9.eE]+$/)
        finished = 1
}
END {
    if (failed)
        exit 2
    if (!finished) {
        print "stepping: " path ": the log holds no 'ratio_pct = number' line, so the run did not finish" > "/dev/stderr"
        exit 2
    }
    print "stepping = " stepped
}
