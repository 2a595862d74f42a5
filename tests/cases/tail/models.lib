* ------------------------------------------------------------------
* models.lib  empty tt section for decks of behavioural cells
* ------------------------------------------------------------------
.lib tt
.endl tt
