# ORFS's make drc passes in_gds and report_file, and the kit's deck reads
# input and report, so the names are mapped before the deck is included
$input = $in_gds
$report = $report_file

# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc
