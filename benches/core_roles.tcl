# Role of each device of ota_degen_core for the headroom figures. Triode devices
# are not judged. xdega and xdegb are the degeneration of the first sizes, which
# make study still runs as a record.
set core_roles {
    xm1a follower xm1b follower
    xiba source xibb source
    xm2a feedback xm2b feedback
    xdega1 triode xdega2 triode xdegb2 triode xdegb1 triode
    xdega triode xdegb triode
    xm3a mirror xm3b mirror
    xloadp load xloadn load
}
