# test datasheet

Rows:

<!-- datasheet_rows: begin -->
old rows
<!-- datasheet_rows: end -->

Reach:

<!-- datasheet_reach: begin -->
old reach
<!-- datasheet_reach: end -->

End.
