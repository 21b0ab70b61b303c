* The cells of bench ripple
* awaiq_branch, extracted by the project
