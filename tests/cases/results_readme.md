# A project

Some text.

<!-- results: res_array -->
an old table
<!-- end of results: res_array -->

More text.
