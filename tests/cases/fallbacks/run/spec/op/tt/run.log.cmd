* run.log at tt
Note: Transient op started
