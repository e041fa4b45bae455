"""crosstrip load-transient detector"""
