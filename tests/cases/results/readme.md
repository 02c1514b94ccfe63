# A README

<!-- results: written by make datasheet-results (doc/results.py), do not edit by hand -->
| old | table |
<!-- end of results -->

After the table.
