from .partition import PARTITION_FILE, Partition, PartitionError, load_partition
