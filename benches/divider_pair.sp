divider pair lock span, without the sustained range
.include divider.sp
* the sustained range comes from the models configuration's run of the same deck; the
* later .param overrides the deck's own
.param sustain_range=0
.end
