# Two slips in running the benches

`make demo` stopped with an error on a clean clone after the part number was fixed. `signoff sim` exits non-zero whenever a row it prints is missed or not measured, and the ramp's model_agreement row has no figure until the behavioural model exists, so make stopped before it printed the part's log. The demo now ignores that exit status and instead requires the bench's own log to hold `local_inl_lsb`, which a crashed or timed-out simulation does not write (the tool empties the run folder first). On a clean clone it then printed its codes and exited 0 in 7 min 50 s.

The overrange rows first ran at tt only. A row with `samples` and no `corners` draws its mismatch at the typical corner alone, so the whole sign-off run of commit 4e7d1dd judged the margins at tt and never at ss or ff. Both rows now list `corners = ["tt", "ss", "ff"]`, as the residue gain row under mismatch does, and the clean-clone CI run of commit bb7dfac held them at all three.
