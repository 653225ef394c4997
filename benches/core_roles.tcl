# Role of each device of ota_degen_core for the headroom figures. Triode devices
# are not judged.
set core_roles {
    xm1a follower xm1b follower
    xiba source xibb source
    xm2a feedback xm2b feedback
    xdega triode xdegb triode
    xm3a mirror xm3b mirror
    xloadp load xloadn load
}
