# Out-of-reach records as files

The compression row first carried its three attempts as sentences in its out_of_reach list. The sign-off run of commit 326de73 kept the row on the pending list but reported "there is no file attempt 1, ..." for it.

Cause: the sign-off reads every entry of out_of_reach as the path of a record file, not as the record itself.

Fix: each attempt has its own record in doc/notes/compression (what was changed, what was run, the figures), and the row names the three files. The run of commit 72a9a1d then read the row as unmet and recorded as out of reach.
