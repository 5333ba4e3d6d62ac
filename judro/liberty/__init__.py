# ----------------------------------------------------------------------------
# liberty/__init__.py  Arc runs, the Liberty writer, second runs, kit-error histograms and the Liberty report
# ----------------------------------------------------------------------------
