# Test page

Text above.

<!-- BEGIN GENERATED corners by scripts/datasheet.py -->
old table
<!-- END GENERATED corners -->

Text below.
