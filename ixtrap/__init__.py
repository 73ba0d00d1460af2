# ixtrap
