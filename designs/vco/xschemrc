# the kit's xschemrc, without its simulator listening port
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set bespice_listen_port {}
