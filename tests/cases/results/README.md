# results case

Text before the table.

<!-- results: begin -->
stale table
<!-- results: end -->

Text after the table.
