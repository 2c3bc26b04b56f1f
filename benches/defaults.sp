* Bench parameter defaults

* Decks never set these themselves, because a deck's own .param would override the value of a
* row's at or of a corner. The sign-off configuration includes this file ahead of them instead.
.param vos=0
.param ltol=1
.param l4tol=1
.param wtol=1
.param detector_dbm=0
