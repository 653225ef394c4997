# Roles of the tuning study's core. The degeneration is one instance of the
# candidate's subcircuit and is not judged.
set core_roles {
    xm1a follower xm1b follower
    xiba source xibb source
    xm2a feedback xm2b feedback
    xdeg triode
    xm3a mirror xm3b mirror
    xloadp load xloadn load
}
