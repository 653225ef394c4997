# A README with two first sessions

    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology basic -gm 100u

    # first session
    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology basic -gm 100u

    # first session
    lappend auto_path tcl
    package require faradsizer

    # second session
    lappend auto_path tcl
    package require faradsizer
