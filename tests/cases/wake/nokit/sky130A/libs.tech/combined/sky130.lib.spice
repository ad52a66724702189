* a kit file with the sf section alone
.lib sf
.endl sf
