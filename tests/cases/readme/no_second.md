# A README without its second session

    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology basic -gm 100u
    fs::bench ota basic

    # first session
    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology basic -gm 100u
