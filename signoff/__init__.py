"""Sign-off gates of the unleak library: kit DRC, kit LVS, LEF."""
